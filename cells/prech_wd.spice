.subckt prech_wd BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1
+ BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 DL DLB PREB LOWB0 LOWB1
+ LOWB2 LOWB3 CAQ2 CAQ3 WEN DINQ VDD VSS

* ADDRESS COMPLEMENTS
XMAN2 caqb2 CAQ2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ drives two NAND2 inputs
XMAP2 caqb2 CAQ2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMAN3 caqb3 CAQ3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMAP3 caqb3 CAQ3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* GROUP PREDECODE
* Active low, so that a NOR2 in each column completes the decode with colmux's lower predecode lines
* LOWB, which run past both blocks. A second set of those lines cost about 60 fJ an address change.
XMHI0N0 high_b0 caqb3 hi0 VSS sg13_lv_nmos w=0.6u l=0.13u
XMHI0N1 hi0 caqb2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMHI0P0 high_b0 caqb3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMHI0P1 high_b0 caqb2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMHI1N0 high_b1 caqb3 hi1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMHI1N1 hi1 CAQ2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMHI1P0 high_b1 caqb3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMHI1P1 high_b1 CAQ2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMHI2N0 high_b2 CAQ3 hi2 VSS sg13_lv_nmos w=0.6u l=0.13u
XMHI2N1 hi2 caqb2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMHI2P0 high_b2 CAQ3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMHI2P1 high_b2 caqb2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMHI3N0 high_b3 CAQ3 hi3 VSS sg13_lv_nmos w=0.6u l=0.13u
XMHI3N1 hi3 CAQ2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMHI3P0 high_b3 CAQ3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMHI3P1 high_b3 CAQ2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
CHIGH0 high_b0 VSS 5f  $ four adjacent columns at 0.2 fF/um, estimated
CHIGH1 high_b1 VSS 5f
CHIGH2 high_b2 VSS 5f
CHIGH3 high_b3 VSS 5f

* COLUMN DECODE
XMS0N0 sel0 LOWB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR2 on the held precharge gates
XMS0N1 sel0 high_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0P0 s0 LOWB0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u  $ series pair, its rise turns the held precharge off
XMS0P1 sel0 high_b0 s0 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS1N0 sel1 LOWB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1N1 sel1 high_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1P0 s1 LOWB1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS1P1 sel1 high_b0 s1 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS2N0 sel2 LOWB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2N1 sel2 high_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2P0 s2 LOWB2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS2P1 sel2 high_b0 s2 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS3N0 sel3 LOWB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS3N1 sel3 high_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS3P0 s3 LOWB3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS3P1 sel3 high_b0 s3 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS4N0 sel4 LOWB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS4N1 sel4 high_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS4P0 s4 LOWB0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS4P1 sel4 high_b1 s4 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS5N0 sel5 LOWB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS5N1 sel5 high_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS5P0 s5 LOWB1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS5P1 sel5 high_b1 s5 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS6N0 sel6 LOWB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS6N1 sel6 high_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS6P0 s6 LOWB2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS6P1 sel6 high_b1 s6 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS7N0 sel7 LOWB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS7N1 sel7 high_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS7P0 s7 LOWB3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS7P1 sel7 high_b1 s7 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS8N0 sel8 LOWB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS8N1 sel8 high_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS8P0 s8 LOWB0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS8P1 sel8 high_b2 s8 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS9N0 sel9 LOWB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS9N1 sel9 high_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS9P0 s9 LOWB1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS9P1 sel9 high_b2 s9 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS10N0 sel10 LOWB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS10N1 sel10 high_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS10P0 s10 LOWB2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS10P1 sel10 high_b2 s10 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS11N0 sel11 LOWB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS11N1 sel11 high_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS11P0 s11 LOWB3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS11P1 sel11 high_b2 s11 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS12N0 sel12 LOWB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS12N1 sel12 high_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS12P0 s12 LOWB0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS12P1 sel12 high_b3 s12 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS13N0 sel13 LOWB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS13N1 sel13 high_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS13P0 s13 LOWB1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS13P1 sel13 high_b3 s13 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS14N0 sel14 LOWB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS14N1 sel14 high_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS14P0 s14 LOWB2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS14P1 sel14 high_b3 s14 VDD sg13_lv_pmos w=0.8u l=0.13u
XMS15N0 sel15 LOWB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS15N1 sel15 high_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS15P0 s15 LOWB3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS15P1 sel15 high_b3 s15 VDD sg13_lv_pmos w=0.8u l=0.13u

* BITLINE PRECHARGE AND EQUALIZE
* The PREB devices precharge every column between accesses. The held devices stay on through the
* access in every column but the addressed one, so the accessed cells of the open group read
* against a bitline held near vdd.
XMPB0 BL0 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ restores a discharged bitline to 90% in 0.55 ns at ss
XMPBB0 BLB0 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ0 BL0 PREB BLB0 VDD sg13_lv_pmos w=0.15u l=0.13u  $ equalizer at minimum width, only evens out the last few mV
XMHB0 BL0 sel0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ with the equalizer, 87% of vdd against the accessed cell at fs
XMHBB0 BLB0 sel0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ0 BL0 sel0 BLB0 VDD sg13_lv_pmos w=0.3u l=0.13u  $ lends the far bitline's held device
XMPB1 BL1 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB1 BLB1 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ1 BL1 PREB BLB1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB1 BL1 sel1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB1 BLB1 sel1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ1 BL1 sel1 BLB1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB2 BL2 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB2 BLB2 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ2 BL2 PREB BLB2 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB2 BL2 sel2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB2 BLB2 sel2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ2 BL2 sel2 BLB2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB3 BL3 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB3 BLB3 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ3 BL3 PREB BLB3 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB3 BL3 sel3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB3 BLB3 sel3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ3 BL3 sel3 BLB3 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB4 BL4 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB4 BLB4 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ4 BL4 PREB BLB4 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB4 BL4 sel4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB4 BLB4 sel4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ4 BL4 sel4 BLB4 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB5 BL5 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB5 BLB5 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ5 BL5 PREB BLB5 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB5 BL5 sel5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB5 BLB5 sel5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ5 BL5 sel5 BLB5 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB6 BL6 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB6 BLB6 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ6 BL6 PREB BLB6 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB6 BL6 sel6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB6 BLB6 sel6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ6 BL6 sel6 BLB6 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB7 BL7 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB7 BLB7 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ7 BL7 PREB BLB7 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB7 BL7 sel7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB7 BLB7 sel7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ7 BL7 sel7 BLB7 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB8 BL8 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB8 BLB8 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ8 BL8 PREB BLB8 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB8 BL8 sel8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB8 BLB8 sel8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ8 BL8 sel8 BLB8 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB9 BL9 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB9 BLB9 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ9 BL9 PREB BLB9 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB9 BL9 sel9 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB9 BLB9 sel9 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ9 BL9 sel9 BLB9 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB10 BL10 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB10 BLB10 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ10 BL10 PREB BLB10 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB10 BL10 sel10 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB10 BLB10 sel10 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ10 BL10 sel10 BLB10 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB11 BL11 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB11 BLB11 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ11 BL11 PREB BLB11 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB11 BL11 sel11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB11 BLB11 sel11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ11 BL11 sel11 BLB11 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB12 BL12 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB12 BLB12 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ12 BL12 PREB BLB12 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB12 BL12 sel12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB12 BLB12 sel12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ12 BL12 sel12 BLB12 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB13 BL13 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB13 BLB13 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ13 BL13 PREB BLB13 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB13 BL13 sel13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB13 BLB13 sel13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ13 BL13 sel13 BLB13 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB14 BL14 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB14 BLB14 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ14 BL14 PREB BLB14 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB14 BL14 sel14 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB14 BLB14 sel14 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ14 BL14 sel14 BLB14 VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB15 BL15 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB15 BLB15 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ15 BL15 PREB BLB15 VDD sg13_lv_pmos w=0.15u l=0.13u
XMHB15 BL15 sel15 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHBB15 BLB15 sel15 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMHEQ15 BL15 sel15 BLB15 VDD sg13_lv_pmos w=0.3u l=0.13u

* BITLINE CLAMP
* The mux stays open until the access pulse ends, so after SAE has closed WLEN the read cell goes on
* draining its bitline, behind the mux's resistance, until its local wordline is off. The clamp
* stops the bitline near vdd - Vtn, above the level at which a struck access device writes another
* cell of the column. A group's clamps are off while WEN is high and the group is addressed, so the
* write driver never fights them and only eight clamp gates switch in a write.
XMGI0N group0 high_b0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMGI0P group0 high_b0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCE0N0 clamp_on0 WEN ce0 VSS sg13_lv_nmos w=0.5u l=0.13u  $ NAND2 on eight clamp gates and their wire
XMCE0N1 ce0 group0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCE0P0 clamp_on0 WEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMCE0P1 clamp_on0 group0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
CCLAMP0 clamp_on0 VSS 6f  $ four adjacent columns at 0.2 fF/um, estimated
XMGI1N group1 high_b1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMGI1P group1 high_b1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCE1N0 clamp_on1 WEN ce1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMCE1N1 ce1 group1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCE1P0 clamp_on1 WEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMCE1P1 clamp_on1 group1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
CCLAMP1 clamp_on1 VSS 6f
XMGI2N group2 high_b2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMGI2P group2 high_b2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCE2N0 clamp_on2 WEN ce2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMCE2N1 ce2 group2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCE2P0 clamp_on2 WEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMCE2P1 clamp_on2 group2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
CCLAMP2 clamp_on2 VSS 6f
XMGI3N group3 high_b3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMGI3P group3 high_b3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCE3N0 clamp_on3 WEN ce3 VSS sg13_lv_nmos w=0.5u l=0.13u
XMCE3N1 ce3 group3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCE3P0 clamp_on3 WEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMCE3P1 clamp_on3 group3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
CCLAMP3 clamp_on3 VSS 6f
XMCL0 VDD clamp_on0 BL0 VSS sg13_lv_nmos w=1.2u l=0.13u  $ 100 mV above the flip level at ss and fs
XMCLB0 VDD clamp_on0 BLB0 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL1 VDD clamp_on0 BL1 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB1 VDD clamp_on0 BLB1 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL2 VDD clamp_on0 BL2 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB2 VDD clamp_on0 BLB2 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL3 VDD clamp_on0 BL3 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB3 VDD clamp_on0 BLB3 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL4 VDD clamp_on1 BL4 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB4 VDD clamp_on1 BLB4 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL5 VDD clamp_on1 BL5 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB5 VDD clamp_on1 BLB5 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL6 VDD clamp_on1 BL6 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB6 VDD clamp_on1 BLB6 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL7 VDD clamp_on1 BL7 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB7 VDD clamp_on1 BLB7 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL8 VDD clamp_on2 BL8 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB8 VDD clamp_on2 BLB8 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL9 VDD clamp_on2 BL9 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB9 VDD clamp_on2 BLB9 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL10 VDD clamp_on2 BL10 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB10 VDD clamp_on2 BLB10 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL11 VDD clamp_on2 BL11 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB11 VDD clamp_on2 BLB11 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL12 VDD clamp_on3 BL12 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB12 VDD clamp_on3 BLB12 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL13 VDD clamp_on3 BL13 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB13 VDD clamp_on3 BLB13 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL14 VDD clamp_on3 BL14 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB14 VDD clamp_on3 BLB14 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCL15 VDD clamp_on3 BL15 VSS sg13_lv_nmos w=1.2u l=0.13u
XMCLB15 VDD clamp_on3 BLB15 VSS sg13_lv_nmos w=1.2u l=0.13u

* DATA-LINE PRECHARGE AND EQUALIZE
XMPD DL PREB VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ data line holds 16 mux junctions, about 35 fF
XMPDB DLB PREB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMEQD DL PREB DLB VDD sg13_lv_pmos w=0.5u l=0.13u

* WRITE DRIVERS
XMDIN dinb DINQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ drives one 1 um gate
XMDIP dinb DINQ VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMWEN DL WEN wl VSS sg13_lv_nmos w=1.0u l=0.13u  $ enable next to the data line, it arrives last
XMWD wl dinb VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ write 0
XMWENB DLB WEN wlb VSS sg13_lv_nmos w=1.0u l=0.13u
XMWDB wlb DINQ VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ write 1

.ends
