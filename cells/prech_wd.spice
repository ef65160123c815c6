.subckt prech_wd BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1
+ BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 DL DLB PREB WEN DINQ
+ VDD VSS

* BITLINE PRECHARGE AND EQUALIZE
XMPB0 BL0 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ restores a discharged bitline to 90% in 0.55 ns at ss
XMPBB0 BLB0 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ0 BL0 PREB BLB0 VDD sg13_lv_pmos w=0.15u l=0.13u  $ equalizer at minimum width, only evens out the last few mV
XMPB1 BL1 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB1 BLB1 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ1 BL1 PREB BLB1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB2 BL2 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB2 BLB2 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ2 BL2 PREB BLB2 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB3 BL3 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB3 BLB3 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ3 BL3 PREB BLB3 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB4 BL4 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB4 BLB4 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ4 BL4 PREB BLB4 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB5 BL5 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB5 BLB5 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ5 BL5 PREB BLB5 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB6 BL6 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB6 BLB6 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ6 BL6 PREB BLB6 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB7 BL7 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB7 BLB7 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ7 BL7 PREB BLB7 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB8 BL8 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB8 BLB8 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ8 BL8 PREB BLB8 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB9 BL9 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB9 BLB9 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ9 BL9 PREB BLB9 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB10 BL10 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB10 BLB10 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ10 BL10 PREB BLB10 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB11 BL11 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB11 BLB11 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ11 BL11 PREB BLB11 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB12 BL12 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB12 BLB12 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ12 BL12 PREB BLB12 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB13 BL13 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB13 BLB13 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ13 BL13 PREB BLB13 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB14 BL14 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB14 BLB14 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ14 BL14 PREB BLB14 VDD sg13_lv_pmos w=0.15u l=0.13u
XMPB15 BL15 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB15 BLB15 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMEQ15 BL15 PREB BLB15 VDD sg13_lv_pmos w=0.15u l=0.13u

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
