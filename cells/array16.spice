* 16 x 16 array of stacked 10T bitcells on local wordlines

.subckt array16
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6
+ GWL7 GWL8 GWL9 GWL10 GWL11 GWL12 GWL13 GWL14 GWL15 GWLB0 GWLB1 GWLB2 GWLB3 GWLB4 GWLB5 GWLB6 GWLB7
+ GWLB8 GWLB9 GWLB10 GWLB11 GWLB12 GWLB13 GWLB14 GWLB15 GSB0 GSB1 GSB2 GSB3 VDD VSS

* CELLS
* row 0
XR0C0 BL0 BLB0 LWL0G0 VDD VSS bitcell
XR0C1 BL1 BLB1 LWL0G0 VDD VSS bitcell
XR0C2 BL2 BLB2 LWL0G0 VDD VSS bitcell
XR0C3 BL3 BLB3 LWL0G0 VDD VSS bitcell
XR0C4 BL4 BLB4 LWL0G1 VDD VSS bitcell
XR0C5 BL5 BLB5 LWL0G1 VDD VSS bitcell
XR0C6 BL6 BLB6 LWL0G1 VDD VSS bitcell
XR0C7 BL7 BLB7 LWL0G1 VDD VSS bitcell
XR0C8 BL8 BLB8 LWL0G2 VDD VSS bitcell
XR0C9 BL9 BLB9 LWL0G2 VDD VSS bitcell
XR0C10 BL10 BLB10 LWL0G2 VDD VSS bitcell
XR0C11 BL11 BLB11 LWL0G2 VDD VSS bitcell
XR0C12 BL12 BLB12 LWL0G3 VDD VSS bitcell
XR0C13 BL13 BLB13 LWL0G3 VDD VSS bitcell
XR0C14 BL14 BLB14 LWL0G3 VDD VSS bitcell
XR0C15 BL15 BLB15 LWL0G3 VDD VSS bitcell
* row 1
XR1C0 BL0 BLB0 LWL1G0 VDD VSS bitcell
XR1C1 BL1 BLB1 LWL1G0 VDD VSS bitcell
XR1C2 BL2 BLB2 LWL1G0 VDD VSS bitcell
XR1C3 BL3 BLB3 LWL1G0 VDD VSS bitcell
XR1C4 BL4 BLB4 LWL1G1 VDD VSS bitcell
XR1C5 BL5 BLB5 LWL1G1 VDD VSS bitcell
XR1C6 BL6 BLB6 LWL1G1 VDD VSS bitcell
XR1C7 BL7 BLB7 LWL1G1 VDD VSS bitcell
XR1C8 BL8 BLB8 LWL1G2 VDD VSS bitcell
XR1C9 BL9 BLB9 LWL1G2 VDD VSS bitcell
XR1C10 BL10 BLB10 LWL1G2 VDD VSS bitcell
XR1C11 BL11 BLB11 LWL1G2 VDD VSS bitcell
XR1C12 BL12 BLB12 LWL1G3 VDD VSS bitcell
XR1C13 BL13 BLB13 LWL1G3 VDD VSS bitcell
XR1C14 BL14 BLB14 LWL1G3 VDD VSS bitcell
XR1C15 BL15 BLB15 LWL1G3 VDD VSS bitcell
* row 2
XR2C0 BL0 BLB0 LWL2G0 VDD VSS bitcell
XR2C1 BL1 BLB1 LWL2G0 VDD VSS bitcell
XR2C2 BL2 BLB2 LWL2G0 VDD VSS bitcell
XR2C3 BL3 BLB3 LWL2G0 VDD VSS bitcell
XR2C4 BL4 BLB4 LWL2G1 VDD VSS bitcell
XR2C5 BL5 BLB5 LWL2G1 VDD VSS bitcell
XR2C6 BL6 BLB6 LWL2G1 VDD VSS bitcell
XR2C7 BL7 BLB7 LWL2G1 VDD VSS bitcell
XR2C8 BL8 BLB8 LWL2G2 VDD VSS bitcell
XR2C9 BL9 BLB9 LWL2G2 VDD VSS bitcell
XR2C10 BL10 BLB10 LWL2G2 VDD VSS bitcell
XR2C11 BL11 BLB11 LWL2G2 VDD VSS bitcell
XR2C12 BL12 BLB12 LWL2G3 VDD VSS bitcell
XR2C13 BL13 BLB13 LWL2G3 VDD VSS bitcell
XR2C14 BL14 BLB14 LWL2G3 VDD VSS bitcell
XR2C15 BL15 BLB15 LWL2G3 VDD VSS bitcell
* row 3
XR3C0 BL0 BLB0 LWL3G0 VDD VSS bitcell
XR3C1 BL1 BLB1 LWL3G0 VDD VSS bitcell
XR3C2 BL2 BLB2 LWL3G0 VDD VSS bitcell
XR3C3 BL3 BLB3 LWL3G0 VDD VSS bitcell
XR3C4 BL4 BLB4 LWL3G1 VDD VSS bitcell
XR3C5 BL5 BLB5 LWL3G1 VDD VSS bitcell
XR3C6 BL6 BLB6 LWL3G1 VDD VSS bitcell
XR3C7 BL7 BLB7 LWL3G1 VDD VSS bitcell
XR3C8 BL8 BLB8 LWL3G2 VDD VSS bitcell
XR3C9 BL9 BLB9 LWL3G2 VDD VSS bitcell
XR3C10 BL10 BLB10 LWL3G2 VDD VSS bitcell
XR3C11 BL11 BLB11 LWL3G2 VDD VSS bitcell
XR3C12 BL12 BLB12 LWL3G3 VDD VSS bitcell
XR3C13 BL13 BLB13 LWL3G3 VDD VSS bitcell
XR3C14 BL14 BLB14 LWL3G3 VDD VSS bitcell
XR3C15 BL15 BLB15 LWL3G3 VDD VSS bitcell
* row 4
XR4C0 BL0 BLB0 LWL4G0 VDD VSS bitcell
XR4C1 BL1 BLB1 LWL4G0 VDD VSS bitcell
XR4C2 BL2 BLB2 LWL4G0 VDD VSS bitcell
XR4C3 BL3 BLB3 LWL4G0 VDD VSS bitcell
XR4C4 BL4 BLB4 LWL4G1 VDD VSS bitcell
XR4C5 BL5 BLB5 LWL4G1 VDD VSS bitcell
XR4C6 BL6 BLB6 LWL4G1 VDD VSS bitcell
XR4C7 BL7 BLB7 LWL4G1 VDD VSS bitcell
XR4C8 BL8 BLB8 LWL4G2 VDD VSS bitcell
XR4C9 BL9 BLB9 LWL4G2 VDD VSS bitcell
XR4C10 BL10 BLB10 LWL4G2 VDD VSS bitcell
XR4C11 BL11 BLB11 LWL4G2 VDD VSS bitcell
XR4C12 BL12 BLB12 LWL4G3 VDD VSS bitcell
XR4C13 BL13 BLB13 LWL4G3 VDD VSS bitcell
XR4C14 BL14 BLB14 LWL4G3 VDD VSS bitcell
XR4C15 BL15 BLB15 LWL4G3 VDD VSS bitcell
* row 5
XR5C0 BL0 BLB0 LWL5G0 VDD VSS bitcell
XR5C1 BL1 BLB1 LWL5G0 VDD VSS bitcell
XR5C2 BL2 BLB2 LWL5G0 VDD VSS bitcell
XR5C3 BL3 BLB3 LWL5G0 VDD VSS bitcell
XR5C4 BL4 BLB4 LWL5G1 VDD VSS bitcell
XR5C5 BL5 BLB5 LWL5G1 VDD VSS bitcell
XR5C6 BL6 BLB6 LWL5G1 VDD VSS bitcell
XR5C7 BL7 BLB7 LWL5G1 VDD VSS bitcell
XR5C8 BL8 BLB8 LWL5G2 VDD VSS bitcell
XR5C9 BL9 BLB9 LWL5G2 VDD VSS bitcell
XR5C10 BL10 BLB10 LWL5G2 VDD VSS bitcell
XR5C11 BL11 BLB11 LWL5G2 VDD VSS bitcell
XR5C12 BL12 BLB12 LWL5G3 VDD VSS bitcell
XR5C13 BL13 BLB13 LWL5G3 VDD VSS bitcell
XR5C14 BL14 BLB14 LWL5G3 VDD VSS bitcell
XR5C15 BL15 BLB15 LWL5G3 VDD VSS bitcell
* row 6
XR6C0 BL0 BLB0 LWL6G0 VDD VSS bitcell
XR6C1 BL1 BLB1 LWL6G0 VDD VSS bitcell
XR6C2 BL2 BLB2 LWL6G0 VDD VSS bitcell
XR6C3 BL3 BLB3 LWL6G0 VDD VSS bitcell
XR6C4 BL4 BLB4 LWL6G1 VDD VSS bitcell
XR6C5 BL5 BLB5 LWL6G1 VDD VSS bitcell
XR6C6 BL6 BLB6 LWL6G1 VDD VSS bitcell
XR6C7 BL7 BLB7 LWL6G1 VDD VSS bitcell
XR6C8 BL8 BLB8 LWL6G2 VDD VSS bitcell
XR6C9 BL9 BLB9 LWL6G2 VDD VSS bitcell
XR6C10 BL10 BLB10 LWL6G2 VDD VSS bitcell
XR6C11 BL11 BLB11 LWL6G2 VDD VSS bitcell
XR6C12 BL12 BLB12 LWL6G3 VDD VSS bitcell
XR6C13 BL13 BLB13 LWL6G3 VDD VSS bitcell
XR6C14 BL14 BLB14 LWL6G3 VDD VSS bitcell
XR6C15 BL15 BLB15 LWL6G3 VDD VSS bitcell
* row 7
XR7C0 BL0 BLB0 LWL7G0 VDD VSS bitcell
XR7C1 BL1 BLB1 LWL7G0 VDD VSS bitcell
XR7C2 BL2 BLB2 LWL7G0 VDD VSS bitcell
XR7C3 BL3 BLB3 LWL7G0 VDD VSS bitcell
XR7C4 BL4 BLB4 LWL7G1 VDD VSS bitcell
XR7C5 BL5 BLB5 LWL7G1 VDD VSS bitcell
XR7C6 BL6 BLB6 LWL7G1 VDD VSS bitcell
XR7C7 BL7 BLB7 LWL7G1 VDD VSS bitcell
XR7C8 BL8 BLB8 LWL7G2 VDD VSS bitcell
XR7C9 BL9 BLB9 LWL7G2 VDD VSS bitcell
XR7C10 BL10 BLB10 LWL7G2 VDD VSS bitcell
XR7C11 BL11 BLB11 LWL7G2 VDD VSS bitcell
XR7C12 BL12 BLB12 LWL7G3 VDD VSS bitcell
XR7C13 BL13 BLB13 LWL7G3 VDD VSS bitcell
XR7C14 BL14 BLB14 LWL7G3 VDD VSS bitcell
XR7C15 BL15 BLB15 LWL7G3 VDD VSS bitcell
* row 8
XR8C0 BL0 BLB0 LWL8G0 VDD VSS bitcell
XR8C1 BL1 BLB1 LWL8G0 VDD VSS bitcell
XR8C2 BL2 BLB2 LWL8G0 VDD VSS bitcell
XR8C3 BL3 BLB3 LWL8G0 VDD VSS bitcell
XR8C4 BL4 BLB4 LWL8G1 VDD VSS bitcell
XR8C5 BL5 BLB5 LWL8G1 VDD VSS bitcell
XR8C6 BL6 BLB6 LWL8G1 VDD VSS bitcell
XR8C7 BL7 BLB7 LWL8G1 VDD VSS bitcell
XR8C8 BL8 BLB8 LWL8G2 VDD VSS bitcell
XR8C9 BL9 BLB9 LWL8G2 VDD VSS bitcell
XR8C10 BL10 BLB10 LWL8G2 VDD VSS bitcell
XR8C11 BL11 BLB11 LWL8G2 VDD VSS bitcell
XR8C12 BL12 BLB12 LWL8G3 VDD VSS bitcell
XR8C13 BL13 BLB13 LWL8G3 VDD VSS bitcell
XR8C14 BL14 BLB14 LWL8G3 VDD VSS bitcell
XR8C15 BL15 BLB15 LWL8G3 VDD VSS bitcell
* row 9
XR9C0 BL0 BLB0 LWL9G0 VDD VSS bitcell
XR9C1 BL1 BLB1 LWL9G0 VDD VSS bitcell
XR9C2 BL2 BLB2 LWL9G0 VDD VSS bitcell
XR9C3 BL3 BLB3 LWL9G0 VDD VSS bitcell
XR9C4 BL4 BLB4 LWL9G1 VDD VSS bitcell
XR9C5 BL5 BLB5 LWL9G1 VDD VSS bitcell
XR9C6 BL6 BLB6 LWL9G1 VDD VSS bitcell
XR9C7 BL7 BLB7 LWL9G1 VDD VSS bitcell
XR9C8 BL8 BLB8 LWL9G2 VDD VSS bitcell
XR9C9 BL9 BLB9 LWL9G2 VDD VSS bitcell
XR9C10 BL10 BLB10 LWL9G2 VDD VSS bitcell
XR9C11 BL11 BLB11 LWL9G2 VDD VSS bitcell
XR9C12 BL12 BLB12 LWL9G3 VDD VSS bitcell
XR9C13 BL13 BLB13 LWL9G3 VDD VSS bitcell
XR9C14 BL14 BLB14 LWL9G3 VDD VSS bitcell
XR9C15 BL15 BLB15 LWL9G3 VDD VSS bitcell
* row 10
XR10C0 BL0 BLB0 LWL10G0 VDD VSS bitcell
XR10C1 BL1 BLB1 LWL10G0 VDD VSS bitcell
XR10C2 BL2 BLB2 LWL10G0 VDD VSS bitcell
XR10C3 BL3 BLB3 LWL10G0 VDD VSS bitcell
XR10C4 BL4 BLB4 LWL10G1 VDD VSS bitcell
XR10C5 BL5 BLB5 LWL10G1 VDD VSS bitcell
XR10C6 BL6 BLB6 LWL10G1 VDD VSS bitcell
XR10C7 BL7 BLB7 LWL10G1 VDD VSS bitcell
XR10C8 BL8 BLB8 LWL10G2 VDD VSS bitcell
XR10C9 BL9 BLB9 LWL10G2 VDD VSS bitcell
XR10C10 BL10 BLB10 LWL10G2 VDD VSS bitcell
XR10C11 BL11 BLB11 LWL10G2 VDD VSS bitcell
XR10C12 BL12 BLB12 LWL10G3 VDD VSS bitcell
XR10C13 BL13 BLB13 LWL10G3 VDD VSS bitcell
XR10C14 BL14 BLB14 LWL10G3 VDD VSS bitcell
XR10C15 BL15 BLB15 LWL10G3 VDD VSS bitcell
* row 11
XR11C0 BL0 BLB0 LWL11G0 VDD VSS bitcell
XR11C1 BL1 BLB1 LWL11G0 VDD VSS bitcell
XR11C2 BL2 BLB2 LWL11G0 VDD VSS bitcell
XR11C3 BL3 BLB3 LWL11G0 VDD VSS bitcell
XR11C4 BL4 BLB4 LWL11G1 VDD VSS bitcell
XR11C5 BL5 BLB5 LWL11G1 VDD VSS bitcell
XR11C6 BL6 BLB6 LWL11G1 VDD VSS bitcell
XR11C7 BL7 BLB7 LWL11G1 VDD VSS bitcell
XR11C8 BL8 BLB8 LWL11G2 VDD VSS bitcell
XR11C9 BL9 BLB9 LWL11G2 VDD VSS bitcell
XR11C10 BL10 BLB10 LWL11G2 VDD VSS bitcell
XR11C11 BL11 BLB11 LWL11G2 VDD VSS bitcell
XR11C12 BL12 BLB12 LWL11G3 VDD VSS bitcell
XR11C13 BL13 BLB13 LWL11G3 VDD VSS bitcell
XR11C14 BL14 BLB14 LWL11G3 VDD VSS bitcell
XR11C15 BL15 BLB15 LWL11G3 VDD VSS bitcell
* row 12
XR12C0 BL0 BLB0 LWL12G0 VDD VSS bitcell
XR12C1 BL1 BLB1 LWL12G0 VDD VSS bitcell
XR12C2 BL2 BLB2 LWL12G0 VDD VSS bitcell
XR12C3 BL3 BLB3 LWL12G0 VDD VSS bitcell
XR12C4 BL4 BLB4 LWL12G1 VDD VSS bitcell
XR12C5 BL5 BLB5 LWL12G1 VDD VSS bitcell
XR12C6 BL6 BLB6 LWL12G1 VDD VSS bitcell
XR12C7 BL7 BLB7 LWL12G1 VDD VSS bitcell
XR12C8 BL8 BLB8 LWL12G2 VDD VSS bitcell
XR12C9 BL9 BLB9 LWL12G2 VDD VSS bitcell
XR12C10 BL10 BLB10 LWL12G2 VDD VSS bitcell
XR12C11 BL11 BLB11 LWL12G2 VDD VSS bitcell
XR12C12 BL12 BLB12 LWL12G3 VDD VSS bitcell
XR12C13 BL13 BLB13 LWL12G3 VDD VSS bitcell
XR12C14 BL14 BLB14 LWL12G3 VDD VSS bitcell
XR12C15 BL15 BLB15 LWL12G3 VDD VSS bitcell
* row 13
XR13C0 BL0 BLB0 LWL13G0 VDD VSS bitcell
XR13C1 BL1 BLB1 LWL13G0 VDD VSS bitcell
XR13C2 BL2 BLB2 LWL13G0 VDD VSS bitcell
XR13C3 BL3 BLB3 LWL13G0 VDD VSS bitcell
XR13C4 BL4 BLB4 LWL13G1 VDD VSS bitcell
XR13C5 BL5 BLB5 LWL13G1 VDD VSS bitcell
XR13C6 BL6 BLB6 LWL13G1 VDD VSS bitcell
XR13C7 BL7 BLB7 LWL13G1 VDD VSS bitcell
XR13C8 BL8 BLB8 LWL13G2 VDD VSS bitcell
XR13C9 BL9 BLB9 LWL13G2 VDD VSS bitcell
XR13C10 BL10 BLB10 LWL13G2 VDD VSS bitcell
XR13C11 BL11 BLB11 LWL13G2 VDD VSS bitcell
XR13C12 BL12 BLB12 LWL13G3 VDD VSS bitcell
XR13C13 BL13 BLB13 LWL13G3 VDD VSS bitcell
XR13C14 BL14 BLB14 LWL13G3 VDD VSS bitcell
XR13C15 BL15 BLB15 LWL13G3 VDD VSS bitcell
* row 14
XR14C0 BL0 BLB0 LWL14G0 VDD VSS bitcell
XR14C1 BL1 BLB1 LWL14G0 VDD VSS bitcell
XR14C2 BL2 BLB2 LWL14G0 VDD VSS bitcell
XR14C3 BL3 BLB3 LWL14G0 VDD VSS bitcell
XR14C4 BL4 BLB4 LWL14G1 VDD VSS bitcell
XR14C5 BL5 BLB5 LWL14G1 VDD VSS bitcell
XR14C6 BL6 BLB6 LWL14G1 VDD VSS bitcell
XR14C7 BL7 BLB7 LWL14G1 VDD VSS bitcell
XR14C8 BL8 BLB8 LWL14G2 VDD VSS bitcell
XR14C9 BL9 BLB9 LWL14G2 VDD VSS bitcell
XR14C10 BL10 BLB10 LWL14G2 VDD VSS bitcell
XR14C11 BL11 BLB11 LWL14G2 VDD VSS bitcell
XR14C12 BL12 BLB12 LWL14G3 VDD VSS bitcell
XR14C13 BL13 BLB13 LWL14G3 VDD VSS bitcell
XR14C14 BL14 BLB14 LWL14G3 VDD VSS bitcell
XR14C15 BL15 BLB15 LWL14G3 VDD VSS bitcell
* row 15
XR15C0 BL0 BLB0 LWL15G0 VDD VSS bitcell
XR15C1 BL1 BLB1 LWL15G0 VDD VSS bitcell
XR15C2 BL2 BLB2 LWL15G0 VDD VSS bitcell
XR15C3 BL3 BLB3 LWL15G0 VDD VSS bitcell
XR15C4 BL4 BLB4 LWL15G1 VDD VSS bitcell
XR15C5 BL5 BLB5 LWL15G1 VDD VSS bitcell
XR15C6 BL6 BLB6 LWL15G1 VDD VSS bitcell
XR15C7 BL7 BLB7 LWL15G1 VDD VSS bitcell
XR15C8 BL8 BLB8 LWL15G2 VDD VSS bitcell
XR15C9 BL9 BLB9 LWL15G2 VDD VSS bitcell
XR15C10 BL10 BLB10 LWL15G2 VDD VSS bitcell
XR15C11 BL11 BLB11 LWL15G2 VDD VSS bitcell
XR15C12 BL12 BLB12 LWL15G3 VDD VSS bitcell
XR15C13 BL13 BLB13 LWL15G3 VDD VSS bitcell
XR15C14 BL14 BLB14 LWL15G3 VDD VSS bitcell
XR15C15 BL15 BLB15 LWL15G3 VDD VSS bitcell

* LOCAL WORDLINE GATES
* row 0
XL0G0 GWL0 GWLB0 GSB0 LWL0G0 VDD VSS wl_gate
XL0G1 GWL0 GWLB0 GSB1 LWL0G1 VDD VSS wl_gate
XL0G2 GWL0 GWLB0 GSB2 LWL0G2 VDD VSS wl_gate
XL0G3 GWL0 GWLB0 GSB3 LWL0G3 VDD VSS wl_gate
* row 1
XL1G0 GWL1 GWLB1 GSB0 LWL1G0 VDD VSS wl_gate
XL1G1 GWL1 GWLB1 GSB1 LWL1G1 VDD VSS wl_gate
XL1G2 GWL1 GWLB1 GSB2 LWL1G2 VDD VSS wl_gate
XL1G3 GWL1 GWLB1 GSB3 LWL1G3 VDD VSS wl_gate
* row 2
XL2G0 GWL2 GWLB2 GSB0 LWL2G0 VDD VSS wl_gate
XL2G1 GWL2 GWLB2 GSB1 LWL2G1 VDD VSS wl_gate
XL2G2 GWL2 GWLB2 GSB2 LWL2G2 VDD VSS wl_gate
XL2G3 GWL2 GWLB2 GSB3 LWL2G3 VDD VSS wl_gate
* row 3
XL3G0 GWL3 GWLB3 GSB0 LWL3G0 VDD VSS wl_gate
XL3G1 GWL3 GWLB3 GSB1 LWL3G1 VDD VSS wl_gate
XL3G2 GWL3 GWLB3 GSB2 LWL3G2 VDD VSS wl_gate
XL3G3 GWL3 GWLB3 GSB3 LWL3G3 VDD VSS wl_gate
* row 4
XL4G0 GWL4 GWLB4 GSB0 LWL4G0 VDD VSS wl_gate
XL4G1 GWL4 GWLB4 GSB1 LWL4G1 VDD VSS wl_gate
XL4G2 GWL4 GWLB4 GSB2 LWL4G2 VDD VSS wl_gate
XL4G3 GWL4 GWLB4 GSB3 LWL4G3 VDD VSS wl_gate
* row 5
XL5G0 GWL5 GWLB5 GSB0 LWL5G0 VDD VSS wl_gate
XL5G1 GWL5 GWLB5 GSB1 LWL5G1 VDD VSS wl_gate
XL5G2 GWL5 GWLB5 GSB2 LWL5G2 VDD VSS wl_gate
XL5G3 GWL5 GWLB5 GSB3 LWL5G3 VDD VSS wl_gate
* row 6
XL6G0 GWL6 GWLB6 GSB0 LWL6G0 VDD VSS wl_gate
XL6G1 GWL6 GWLB6 GSB1 LWL6G1 VDD VSS wl_gate
XL6G2 GWL6 GWLB6 GSB2 LWL6G2 VDD VSS wl_gate
XL6G3 GWL6 GWLB6 GSB3 LWL6G3 VDD VSS wl_gate
* row 7
XL7G0 GWL7 GWLB7 GSB0 LWL7G0 VDD VSS wl_gate
XL7G1 GWL7 GWLB7 GSB1 LWL7G1 VDD VSS wl_gate
XL7G2 GWL7 GWLB7 GSB2 LWL7G2 VDD VSS wl_gate
XL7G3 GWL7 GWLB7 GSB3 LWL7G3 VDD VSS wl_gate
* row 8
XL8G0 GWL8 GWLB8 GSB0 LWL8G0 VDD VSS wl_gate
XL8G1 GWL8 GWLB8 GSB1 LWL8G1 VDD VSS wl_gate
XL8G2 GWL8 GWLB8 GSB2 LWL8G2 VDD VSS wl_gate
XL8G3 GWL8 GWLB8 GSB3 LWL8G3 VDD VSS wl_gate
* row 9
XL9G0 GWL9 GWLB9 GSB0 LWL9G0 VDD VSS wl_gate
XL9G1 GWL9 GWLB9 GSB1 LWL9G1 VDD VSS wl_gate
XL9G2 GWL9 GWLB9 GSB2 LWL9G2 VDD VSS wl_gate
XL9G3 GWL9 GWLB9 GSB3 LWL9G3 VDD VSS wl_gate
* row 10
XL10G0 GWL10 GWLB10 GSB0 LWL10G0 VDD VSS wl_gate
XL10G1 GWL10 GWLB10 GSB1 LWL10G1 VDD VSS wl_gate
XL10G2 GWL10 GWLB10 GSB2 LWL10G2 VDD VSS wl_gate
XL10G3 GWL10 GWLB10 GSB3 LWL10G3 VDD VSS wl_gate
* row 11
XL11G0 GWL11 GWLB11 GSB0 LWL11G0 VDD VSS wl_gate
XL11G1 GWL11 GWLB11 GSB1 LWL11G1 VDD VSS wl_gate
XL11G2 GWL11 GWLB11 GSB2 LWL11G2 VDD VSS wl_gate
XL11G3 GWL11 GWLB11 GSB3 LWL11G3 VDD VSS wl_gate
* row 12
XL12G0 GWL12 GWLB12 GSB0 LWL12G0 VDD VSS wl_gate
XL12G1 GWL12 GWLB12 GSB1 LWL12G1 VDD VSS wl_gate
XL12G2 GWL12 GWLB12 GSB2 LWL12G2 VDD VSS wl_gate
XL12G3 GWL12 GWLB12 GSB3 LWL12G3 VDD VSS wl_gate
* row 13
XL13G0 GWL13 GWLB13 GSB0 LWL13G0 VDD VSS wl_gate
XL13G1 GWL13 GWLB13 GSB1 LWL13G1 VDD VSS wl_gate
XL13G2 GWL13 GWLB13 GSB2 LWL13G2 VDD VSS wl_gate
XL13G3 GWL13 GWLB13 GSB3 LWL13G3 VDD VSS wl_gate
* row 14
XL14G0 GWL14 GWLB14 GSB0 LWL14G0 VDD VSS wl_gate
XL14G1 GWL14 GWLB14 GSB1 LWL14G1 VDD VSS wl_gate
XL14G2 GWL14 GWLB14 GSB2 LWL14G2 VDD VSS wl_gate
XL14G3 GWL14 GWLB14 GSB3 LWL14G3 VDD VSS wl_gate
* row 15
XL15G0 GWL15 GWLB15 GSB0 LWL15G0 VDD VSS wl_gate
XL15G1 GWL15 GWLB15 GSB1 LWL15G1 VDD VSS wl_gate
XL15G2 GWL15 GWLB15 GSB2 LWL15G2 VDD VSS wl_gate
XL15G3 GWL15 GWLB15 GSB3 LWL15G3 VDD VSS wl_gate

.ends array16
