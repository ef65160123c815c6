bitcell strike: each device struck on for 1 ns, in either state, column precharged

.param strike=1 state=1 bl_low=0

* COLUMN
* XDUT and 15 more cells on the same bitlines; each drawn cell carries its own
* segment of bitline wire.
XDUT bl blb wl vdd 0 bitcell
XC1  bl blb wl1 vdd 0 bitcell
XC2  bl blb wl1 vdd 0 bitcell
XC3  bl blb wl1 vdd 0 bitcell
XC4  bl blb wl1 vdd 0 bitcell
XC5  bl blb wl1 vdd 0 bitcell
XC6  bl blb wl1 vdd 0 bitcell
XC7  bl blb wl1 vdd 0 bitcell
XC8  bl blb wl1 vdd 0 bitcell
XC9  bl blb wl1 vdd 0 bitcell
XC10 bl blb wl1 vdd 0 bitcell
XC11 bl blb wl1 vdd 0 bitcell
XC12 bl blb wl1 vdd 0 bitcell
XC13 bl blb wl1 vdd 0 bitcell
XC14 bl blb wl1 vdd 0 bitcell
XC15 bl blb wl1 vdd 0 bitcell

* SUPPLY, WORDLINES AND PRECHARGE
* The precharge devices are wider than a column's 0.6 um, which is the harder
* case for a strike on an access device.
VDD vdd 0 {vdd}
RWL wl 0 1k
RWL1 wl1 0 1k
XPRE bl pgate vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XPREB blb 0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* BITLINE HELD LOW
* With bl_low=1 the column is being written through another row: BL's
* precharge is off and the write driver's two series devices hold it at 0.
VPG pgate 0 {bl_low*vdd}
VWD wgate 0 {bl_low*vdd}
XWEN bl wgate wmid 0 sg13_lv_nmos w=1.0u l=0.13u
XWD wmid wgate 0 0 sg13_lv_nmos w=1.0u l=0.13u

* STRIKE DEVICES
* One twin a device, each the size of the device it crosses. A twin's junctions
* are left near zero since the struck device already carries them. The twin of
* the selected case is joined through 1 ohm, the others are isolated by 1 Tohm.
VGN gn 0 pulse(0 {vdd} 0.5n 20p 20p 1n 100n)
VGP gp 0 pulse({vdd} 0 0.5n 20p 20p 1n 100n)
.param tiny=1e-16
.param rsw1={strike==1 ? 1 : 1e12}
.param rsw2={strike==2 ? 1 : 1e12}
.param rsw3={strike==3 ? 1 : 1e12}
.param rsw4={strike==4 ? 1 : 1e12}
.param rsw5={strike==5 ? 1 : 1e12}
.param rsw6={strike==6 ? 1 : 1e12}
.param rsw7={strike==7 ? 1 : 1e12}
.param rsw8={strike==8 ? 1 : 1e12}
.param rsw9={strike==9 ? 1 : 1e12}
.param rsw10={strike==10 ? 1 : 1e12}

XSP1 sp1d gp sp1s vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RSP1D sp1d xdut.xp {rsw1}
RSP1S sp1s vdd {rsw1}
XSP2 sp2d gp sp2s vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RSP2D sp2d xdut.q {rsw2}
RSP2S sp2s xdut.xp {rsw2}
XSN2 sn2d gn sn2s 0 sg13_lv_nmos w=0.6u l=0.13u ng=2 as={tiny} ad={tiny} ps=1n pd=1n
RSN2D sn2d xdut.q {rsw3}
RSN2S sn2s xdut.xn {rsw3}
XSN1 sn1d gn sn1s 0 sg13_lv_nmos w=0.6u l=0.13u ng=2 as={tiny} ad={tiny} ps=1n pd=1n
RSN1D sn1d xdut.xn {rsw4}
RSN1S sn1s 0 {rsw4}
XSA sad gn sas 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RSAD sad bl {rsw5}
RSAS sas xdut.q {rsw5}
XSP1B sp1bd gp sp1bs vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RSP1BD sp1bd xdut.xpb {rsw6}
RSP1BS sp1bs vdd {rsw6}
XSP2B sp2bd gp sp2bs vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RSP2BD sp2bd xdut.qb {rsw7}
RSP2BS sp2bs xdut.xpb {rsw7}
XSN2B sn2bd gn sn2bs 0 sg13_lv_nmos w=0.6u l=0.13u ng=2 as={tiny} ad={tiny} ps=1n pd=1n
RSN2BD sn2bd xdut.qb {rsw8}
RSN2BS sn2bs xdut.xnb {rsw8}
XSN1B sn1bd gn sn1bs 0 sg13_lv_nmos w=0.6u l=0.13u ng=2 as={tiny} ad={tiny} ps=1n pd=1n
RSN1BD sn1bd xdut.xnb {rsw9}
RSN1BS sn1bs 0 {rsw9}
XSAB sabd gn sabs 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RSABD sabd blb {rsw10}
RSABS sabs xdut.qb {rsw10}

* START
* The operating point is solved with every middle node held at its worst
* level: PMOS middle nodes at vdd, NMOS middle nodes at 0. Only the off stack's
* preset matters, and it is exactly what a strike on that stack's
* storage-node device shares charge with. The other cells store the opposite.
.ic v(xdut.q)={vdd*state} v(xdut.qb)={vdd*(1-state)}
+ v(xdut.xp)={vdd} v(xdut.xn)=0 v(xdut.xpb)={vdd} v(xdut.xnb)=0
.ic v(xc1.q)={vdd*(1-state)} v(xc1.qb)={vdd*state} v(xc2.q)={vdd*(1-state)} v(xc2.qb)={vdd*state}
+ v(xc3.q)={vdd*(1-state)} v(xc3.qb)={vdd*state} v(xc4.q)={vdd*(1-state)} v(xc4.qb)={vdd*state}
+ v(xc5.q)={vdd*(1-state)} v(xc5.qb)={vdd*state} v(xc6.q)={vdd*(1-state)} v(xc6.qb)={vdd*state}
+ v(xc7.q)={vdd*(1-state)} v(xc7.qb)={vdd*state} v(xc8.q)={vdd*(1-state)} v(xc8.qb)={vdd*state}
+ v(xc9.q)={vdd*(1-state)} v(xc9.qb)={vdd*state} v(xc10.q)={vdd*(1-state)} v(xc10.qb)={vdd*state}
+ v(xc11.q)={vdd*(1-state)} v(xc11.qb)={vdd*state} v(xc12.q)={vdd*(1-state)} v(xc12.qb)={vdd*state}
+ v(xc13.q)={vdd*(1-state)} v(xc13.qb)={vdd*state} v(xc14.q)={vdd*(1-state)} v(xc14.qb)={vdd*state}
+ v(xc15.q)={vdd*(1-state)} v(xc15.qb)={vdd*state}

.csparam vh={vdd}
.save v(xdut.q) v(xdut.qb)

.control
let vh = $&vh
let held = 0
foreach st 1 0
  let k = 1
  foreach dev xp1 xp2 xn2 xn1 xa xp1b xp2b xn2b xn1b xab
    alterparam state = $st
    alterparam strike = $&k
    reset
    tran 5p 4.5n

    * Excursion of either storage node from its stored level, and the
    * state 3 ns after the strike ends.
    if $st = 1
      let high = v(xdut.q)
      let low = v(xdut.qb)
    else
      let high = v(xdut.qb)
      let low = v(xdut.q)
    end
    let exc = 1000*(vh - vecmin(high))
    let rise = 1000*vecmax(low)
    if rise > exc
      let exc = rise
    end
    let last = length(high) - 1
    if high[last] - low[last] > vh/2
      let held = held + 1
    end
    echo "exc_{$dev}_s{$st}_mv = $&exc"
    destroy all
    let k = k + 1
  end
end
echo "held = $&held"
shell cat /proc/$$/stat
.endc

.end
