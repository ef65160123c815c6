.subckt replica WLEN WEQ PREB SAE VDD VSS

* Every copy below is at half the widths and half the load of the path it copies, with two cells on half a
* column, so it keeps the delays of a four-cell replica on a full column at half its charge.

* REPLICA WORDLINE
* The gate and drivers are a copy of one row of the decoder. One predecode input is tied high and the
* other is WE's complement, so the replica fires in reads only: a write ends on its own timer, and a
* replica bitline discharged in every write cost about 0.23 pJ a write at tt.
XMWN weqb WEQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static through the access
XMWP weqb WEQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGN1 selb WLEN n1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMGN2 n1 weqb n2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMGN3 n2 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMGP1 selb WLEN VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMGP2 selb weqb VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMGP3 selb VDD VDD VDD sg13_lv_pmos w=0.2u l=0.13u

XMD1N d1 selb VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMD1P d1 selb VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMD2N d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMD2P d2 d1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMD3N rgwl d2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMD3P rgwl d2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XMBN rgwlb d1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMBP rgwlb d1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u

* GLOBAL LOAD
* The three closed groups' pull-ups, gates on their group selects at VDD and drains on their held local wordlines.
XMJ1 VSS VDD rgwl VDD sg13_lv_pmos w=0.3u l=0.13u
XMJ2 VSS VDD rgwl VDD sg13_lv_pmos w=0.3u l=0.13u
XMJ3 VSS VDD rgwl VDD sg13_lv_pmos w=0.3u l=0.13u
CRGWL rgwl VSS 11f                                        $ half a drawn row's global wordline wire, as extracted
CRGWLB rgwlb VSS 1f                                       $ a few um to the one gate below, estimated

* The real complement carries a row's wire, but it is low before GWL is half up, so the light copy here
* moves the replica's rise very little.

* LOCAL WORDLINE GATE
* A copy of the local gate whose group select is SAE: the replica's group is open until SAE rises, and
* then its wordline closes at once, so the cells stop draining the replica bitline and data line about
* where the detector trips, where the real wordline closes only after ctrl, WLEN and the group select.
XMLP rwl SAE rgwl VDD sg13_lv_pmos w=0.3u l=0.13u
XMLNS rwl SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ the group select's pull-down, at minimum width
XMLNW rwl rgwlb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

XMWLD VSS rwl VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=2   $ half the 4 access gates of a group beyond the replica cells
CRWL rwl VSS 4.7f                                         $ an eighth of a drawn row's wordline wire, as extracted

* REPLICA CELLS
* Two cells hold 0 on the bitline side: access device, then the two-device pull-down stack with its gates
* at VDD. Devices and junctions are those of the bitcell's read path.
XMA1 rbl rwl rq1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XMN21 rq1 VDD rx1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.114p ad=0.204p ps=1.36u pd=2.56u
XMN11 rx1 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
CQ1 rq1 VSS 0.8f
CX1 rx1 VSS 0.26f
XMA2 rbl rwl rq2 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XMN22 rq2 VDD rx2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.114p ad=0.204p ps=1.36u pd=2.56u
XMN12 rx2 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
CQ2 rq2 VSS 0.8f
CX2 rx2 VSS 0.26f

* REPLICA BITLINE
* Half a column: the other 6 cells are off access devices, lumped into one with their junctions summed.
XMBLD rbl VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=6 as=0.408p ad=0.228p ps=6.48u pd=3.48u
CRBL rbl VSS 4.95f                                        $ half a drawn column's bitline wire as extracted, with its run past prech_wd
XMPB rbl PREB VDD VDD sg13_lv_pmos w=0.15u l=0.13u       $ half a column's precharge
XMEQ rbl PREB VDD VDD sg13_lv_pmos w=0.15u l=0.13u       $ a column's equalizer at minimum width, whose far side is the precharged BLB

* COLUMN MUX AND DATA LINE
* The transmission gate is held on and is twice as wide as a column's, so with two cells and half the
* capacitances the replica bitline and data line fall four times as fast as a real pair. Its extra junctions
* stand in for one of the data line's unselected gates, and six more are lumped into one off pair.
XMTN rbl VDD rdl VSS sg13_lv_nmos w=1.6u l=0.13u
XMTP rbl VSS rdl VDD sg13_lv_pmos w=1.6u l=0.13u
XMTNO rdl VSS VDD VSS sg13_lv_nmos w=4.8u l=0.13u ng=6 as=1.632p ad=1.632p ps=13.68u pd=13.68u
XMTPO rdl VDD VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=6 as=1.632p ad=1.632p ps=13.68u pd=13.68u
XMPD rdl PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u        $ half the data line's precharge
XMEQD rdl PREB VDD VDD sg13_lv_pmos w=0.25u l=0.13u      $ half the data-line equalizer
XMWD rdl VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u         $ half the write driver's enable device, off in reads
XMSA VSS rdl VSS VSS sg13_lv_nmos w=1.0u l=0.15u         $ the sense amplifier input's copy, halved
CRDL rdl VSS 13.75f                                       $ half the data line's 137.5 um of wire, estimated

* DETECTOR
* Full size: its gate is a few percent of the replica bitline, which makes SAE slightly late.
XMI1N det rbl VSS VSS sg13_lv_nmos w=0.2u l=0.13u        $ weak pull-down, trips above mid-rail
XMI1P det rbl VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMI2N saeb det VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMI2P saeb det VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMI3N SAE saeb VSS VSS sg13_lv_nmos w=1.0u l=0.13u       $ sense amplifier, control, replica gate and wire, about 20 fF
XMI3P SAE saeb VDD VDD sg13_lv_pmos w=2.0u l=0.13u

.ends replica
