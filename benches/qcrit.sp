bitcell critical charge: Gaussian current at a storage node

.param state=1 qq=0 qqb=0

XDUT bl blb wl vdd 0 bitcell
VDD vdd 0 {vdd}
RBL bl vdd 1k
RBLB blb vdd 1k
RWL wl 0 1k

* INJECTION
* Gaussian in time, centred at 10 ps with a 2 ps standard deviation; qq and
* qqb are the charges (C) that it moves into q and qb.
.param gnorm={1/(2e-12*sqrt(2*3.141592653589793))}
BQ 0 xdut.q i={qq*gnorm}*exp(-0.5*pow((time-10e-12)/2e-12, 2))
BQB 0 xdut.qb i={qqb*gnorm}*exp(-0.5*pow((time-10e-12)/2e-12, 2))

.ic v(xdut.q)={vdd*state} v(xdut.qb)={vdd*(1-state)}

.save v(xdut.q) v(xdut.qb)

.control
* Charge that flips the cell, by bisection between 0 and 20 fC to 5 aC.
let qcrit = 1
compose cstate values 1 1 0 0
* Signs of the charge into q and qb, offset by 1 (the parser would read
* "0 -1" as a difference).
compose cq values 0 1 2 1
compose cqb values 1 2 1 0
let k = 0
foreach case q_s1 qb_s1 q_s0 qb_s0
  let st = cstate[k]
  let sq = cq[k] - 1
  let sqb = cqb[k] - 1
  let lo = 0
  let hi = 20e-15
  let n = 0
  while n < 12
    let mid = (lo + hi)/2
    let aq = sq*mid
    let aqb = sqb*mid
    alterparam state = $&st
    alterparam qq = $&aq
    alterparam qqb = $&aqb
    reset
    tran 0.5p 2n 0 1p
    let split = v(xdut.q) - v(xdut.qb)
    let last = length(split) - 1
    let kept = split[last]*(2*st - 1)
    if kept > 0
      let lo = mid
    else
      let hi = mid
    end
    destroy all
    let n = n + 1
  end
  let fc = hi*1e15
  echo "qcrit_{$case}_fc = $&fc"
  if hi < qcrit
    let qcrit = hi
  end
  let k = k + 1
end
let qcrit = qcrit*1e15
echo "qcrit_fc = $&qcrit"
shell cat /proc/$$/stat
.endc

.end
