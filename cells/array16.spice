* 16 x 16 array of stacked 10T bitcells

.subckt array16
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8
+ WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* CELLS
* row 0
XR0C0 BL0 BLB0 WL0 VDD VSS bitcell
XR0C1 BL1 BLB1 WL0 VDD VSS bitcell
XR0C2 BL2 BLB2 WL0 VDD VSS bitcell
XR0C3 BL3 BLB3 WL0 VDD VSS bitcell
XR0C4 BL4 BLB4 WL0 VDD VSS bitcell
XR0C5 BL5 BLB5 WL0 VDD VSS bitcell
XR0C6 BL6 BLB6 WL0 VDD VSS bitcell
XR0C7 BL7 BLB7 WL0 VDD VSS bitcell
XR0C8 BL8 BLB8 WL0 VDD VSS bitcell
XR0C9 BL9 BLB9 WL0 VDD VSS bitcell
XR0C10 BL10 BLB10 WL0 VDD VSS bitcell
XR0C11 BL11 BLB11 WL0 VDD VSS bitcell
XR0C12 BL12 BLB12 WL0 VDD VSS bitcell
XR0C13 BL13 BLB13 WL0 VDD VSS bitcell
XR0C14 BL14 BLB14 WL0 VDD VSS bitcell
XR0C15 BL15 BLB15 WL0 VDD VSS bitcell
* row 1
XR1C0 BL0 BLB0 WL1 VDD VSS bitcell
XR1C1 BL1 BLB1 WL1 VDD VSS bitcell
XR1C2 BL2 BLB2 WL1 VDD VSS bitcell
XR1C3 BL3 BLB3 WL1 VDD VSS bitcell
XR1C4 BL4 BLB4 WL1 VDD VSS bitcell
XR1C5 BL5 BLB5 WL1 VDD VSS bitcell
XR1C6 BL6 BLB6 WL1 VDD VSS bitcell
XR1C7 BL7 BLB7 WL1 VDD VSS bitcell
XR1C8 BL8 BLB8 WL1 VDD VSS bitcell
XR1C9 BL9 BLB9 WL1 VDD VSS bitcell
XR1C10 BL10 BLB10 WL1 VDD VSS bitcell
XR1C11 BL11 BLB11 WL1 VDD VSS bitcell
XR1C12 BL12 BLB12 WL1 VDD VSS bitcell
XR1C13 BL13 BLB13 WL1 VDD VSS bitcell
XR1C14 BL14 BLB14 WL1 VDD VSS bitcell
XR1C15 BL15 BLB15 WL1 VDD VSS bitcell
* row 2
XR2C0 BL0 BLB0 WL2 VDD VSS bitcell
XR2C1 BL1 BLB1 WL2 VDD VSS bitcell
XR2C2 BL2 BLB2 WL2 VDD VSS bitcell
XR2C3 BL3 BLB3 WL2 VDD VSS bitcell
XR2C4 BL4 BLB4 WL2 VDD VSS bitcell
XR2C5 BL5 BLB5 WL2 VDD VSS bitcell
XR2C6 BL6 BLB6 WL2 VDD VSS bitcell
XR2C7 BL7 BLB7 WL2 VDD VSS bitcell
XR2C8 BL8 BLB8 WL2 VDD VSS bitcell
XR2C9 BL9 BLB9 WL2 VDD VSS bitcell
XR2C10 BL10 BLB10 WL2 VDD VSS bitcell
XR2C11 BL11 BLB11 WL2 VDD VSS bitcell
XR2C12 BL12 BLB12 WL2 VDD VSS bitcell
XR2C13 BL13 BLB13 WL2 VDD VSS bitcell
XR2C14 BL14 BLB14 WL2 VDD VSS bitcell
XR2C15 BL15 BLB15 WL2 VDD VSS bitcell
* row 3
XR3C0 BL0 BLB0 WL3 VDD VSS bitcell
XR3C1 BL1 BLB1 WL3 VDD VSS bitcell
XR3C2 BL2 BLB2 WL3 VDD VSS bitcell
XR3C3 BL3 BLB3 WL3 VDD VSS bitcell
XR3C4 BL4 BLB4 WL3 VDD VSS bitcell
XR3C5 BL5 BLB5 WL3 VDD VSS bitcell
XR3C6 BL6 BLB6 WL3 VDD VSS bitcell
XR3C7 BL7 BLB7 WL3 VDD VSS bitcell
XR3C8 BL8 BLB8 WL3 VDD VSS bitcell
XR3C9 BL9 BLB9 WL3 VDD VSS bitcell
XR3C10 BL10 BLB10 WL3 VDD VSS bitcell
XR3C11 BL11 BLB11 WL3 VDD VSS bitcell
XR3C12 BL12 BLB12 WL3 VDD VSS bitcell
XR3C13 BL13 BLB13 WL3 VDD VSS bitcell
XR3C14 BL14 BLB14 WL3 VDD VSS bitcell
XR3C15 BL15 BLB15 WL3 VDD VSS bitcell
* row 4
XR4C0 BL0 BLB0 WL4 VDD VSS bitcell
XR4C1 BL1 BLB1 WL4 VDD VSS bitcell
XR4C2 BL2 BLB2 WL4 VDD VSS bitcell
XR4C3 BL3 BLB3 WL4 VDD VSS bitcell
XR4C4 BL4 BLB4 WL4 VDD VSS bitcell
XR4C5 BL5 BLB5 WL4 VDD VSS bitcell
XR4C6 BL6 BLB6 WL4 VDD VSS bitcell
XR4C7 BL7 BLB7 WL4 VDD VSS bitcell
XR4C8 BL8 BLB8 WL4 VDD VSS bitcell
XR4C9 BL9 BLB9 WL4 VDD VSS bitcell
XR4C10 BL10 BLB10 WL4 VDD VSS bitcell
XR4C11 BL11 BLB11 WL4 VDD VSS bitcell
XR4C12 BL12 BLB12 WL4 VDD VSS bitcell
XR4C13 BL13 BLB13 WL4 VDD VSS bitcell
XR4C14 BL14 BLB14 WL4 VDD VSS bitcell
XR4C15 BL15 BLB15 WL4 VDD VSS bitcell
* row 5
XR5C0 BL0 BLB0 WL5 VDD VSS bitcell
XR5C1 BL1 BLB1 WL5 VDD VSS bitcell
XR5C2 BL2 BLB2 WL5 VDD VSS bitcell
XR5C3 BL3 BLB3 WL5 VDD VSS bitcell
XR5C4 BL4 BLB4 WL5 VDD VSS bitcell
XR5C5 BL5 BLB5 WL5 VDD VSS bitcell
XR5C6 BL6 BLB6 WL5 VDD VSS bitcell
XR5C7 BL7 BLB7 WL5 VDD VSS bitcell
XR5C8 BL8 BLB8 WL5 VDD VSS bitcell
XR5C9 BL9 BLB9 WL5 VDD VSS bitcell
XR5C10 BL10 BLB10 WL5 VDD VSS bitcell
XR5C11 BL11 BLB11 WL5 VDD VSS bitcell
XR5C12 BL12 BLB12 WL5 VDD VSS bitcell
XR5C13 BL13 BLB13 WL5 VDD VSS bitcell
XR5C14 BL14 BLB14 WL5 VDD VSS bitcell
XR5C15 BL15 BLB15 WL5 VDD VSS bitcell
* row 6
XR6C0 BL0 BLB0 WL6 VDD VSS bitcell
XR6C1 BL1 BLB1 WL6 VDD VSS bitcell
XR6C2 BL2 BLB2 WL6 VDD VSS bitcell
XR6C3 BL3 BLB3 WL6 VDD VSS bitcell
XR6C4 BL4 BLB4 WL6 VDD VSS bitcell
XR6C5 BL5 BLB5 WL6 VDD VSS bitcell
XR6C6 BL6 BLB6 WL6 VDD VSS bitcell
XR6C7 BL7 BLB7 WL6 VDD VSS bitcell
XR6C8 BL8 BLB8 WL6 VDD VSS bitcell
XR6C9 BL9 BLB9 WL6 VDD VSS bitcell
XR6C10 BL10 BLB10 WL6 VDD VSS bitcell
XR6C11 BL11 BLB11 WL6 VDD VSS bitcell
XR6C12 BL12 BLB12 WL6 VDD VSS bitcell
XR6C13 BL13 BLB13 WL6 VDD VSS bitcell
XR6C14 BL14 BLB14 WL6 VDD VSS bitcell
XR6C15 BL15 BLB15 WL6 VDD VSS bitcell
* row 7
XR7C0 BL0 BLB0 WL7 VDD VSS bitcell
XR7C1 BL1 BLB1 WL7 VDD VSS bitcell
XR7C2 BL2 BLB2 WL7 VDD VSS bitcell
XR7C3 BL3 BLB3 WL7 VDD VSS bitcell
XR7C4 BL4 BLB4 WL7 VDD VSS bitcell
XR7C5 BL5 BLB5 WL7 VDD VSS bitcell
XR7C6 BL6 BLB6 WL7 VDD VSS bitcell
XR7C7 BL7 BLB7 WL7 VDD VSS bitcell
XR7C8 BL8 BLB8 WL7 VDD VSS bitcell
XR7C9 BL9 BLB9 WL7 VDD VSS bitcell
XR7C10 BL10 BLB10 WL7 VDD VSS bitcell
XR7C11 BL11 BLB11 WL7 VDD VSS bitcell
XR7C12 BL12 BLB12 WL7 VDD VSS bitcell
XR7C13 BL13 BLB13 WL7 VDD VSS bitcell
XR7C14 BL14 BLB14 WL7 VDD VSS bitcell
XR7C15 BL15 BLB15 WL7 VDD VSS bitcell
* row 8
XR8C0 BL0 BLB0 WL8 VDD VSS bitcell
XR8C1 BL1 BLB1 WL8 VDD VSS bitcell
XR8C2 BL2 BLB2 WL8 VDD VSS bitcell
XR8C3 BL3 BLB3 WL8 VDD VSS bitcell
XR8C4 BL4 BLB4 WL8 VDD VSS bitcell
XR8C5 BL5 BLB5 WL8 VDD VSS bitcell
XR8C6 BL6 BLB6 WL8 VDD VSS bitcell
XR8C7 BL7 BLB7 WL8 VDD VSS bitcell
XR8C8 BL8 BLB8 WL8 VDD VSS bitcell
XR8C9 BL9 BLB9 WL8 VDD VSS bitcell
XR8C10 BL10 BLB10 WL8 VDD VSS bitcell
XR8C11 BL11 BLB11 WL8 VDD VSS bitcell
XR8C12 BL12 BLB12 WL8 VDD VSS bitcell
XR8C13 BL13 BLB13 WL8 VDD VSS bitcell
XR8C14 BL14 BLB14 WL8 VDD VSS bitcell
XR8C15 BL15 BLB15 WL8 VDD VSS bitcell
* row 9
XR9C0 BL0 BLB0 WL9 VDD VSS bitcell
XR9C1 BL1 BLB1 WL9 VDD VSS bitcell
XR9C2 BL2 BLB2 WL9 VDD VSS bitcell
XR9C3 BL3 BLB3 WL9 VDD VSS bitcell
XR9C4 BL4 BLB4 WL9 VDD VSS bitcell
XR9C5 BL5 BLB5 WL9 VDD VSS bitcell
XR9C6 BL6 BLB6 WL9 VDD VSS bitcell
XR9C7 BL7 BLB7 WL9 VDD VSS bitcell
XR9C8 BL8 BLB8 WL9 VDD VSS bitcell
XR9C9 BL9 BLB9 WL9 VDD VSS bitcell
XR9C10 BL10 BLB10 WL9 VDD VSS bitcell
XR9C11 BL11 BLB11 WL9 VDD VSS bitcell
XR9C12 BL12 BLB12 WL9 VDD VSS bitcell
XR9C13 BL13 BLB13 WL9 VDD VSS bitcell
XR9C14 BL14 BLB14 WL9 VDD VSS bitcell
XR9C15 BL15 BLB15 WL9 VDD VSS bitcell
* row 10
XR10C0 BL0 BLB0 WL10 VDD VSS bitcell
XR10C1 BL1 BLB1 WL10 VDD VSS bitcell
XR10C2 BL2 BLB2 WL10 VDD VSS bitcell
XR10C3 BL3 BLB3 WL10 VDD VSS bitcell
XR10C4 BL4 BLB4 WL10 VDD VSS bitcell
XR10C5 BL5 BLB5 WL10 VDD VSS bitcell
XR10C6 BL6 BLB6 WL10 VDD VSS bitcell
XR10C7 BL7 BLB7 WL10 VDD VSS bitcell
XR10C8 BL8 BLB8 WL10 VDD VSS bitcell
XR10C9 BL9 BLB9 WL10 VDD VSS bitcell
XR10C10 BL10 BLB10 WL10 VDD VSS bitcell
XR10C11 BL11 BLB11 WL10 VDD VSS bitcell
XR10C12 BL12 BLB12 WL10 VDD VSS bitcell
XR10C13 BL13 BLB13 WL10 VDD VSS bitcell
XR10C14 BL14 BLB14 WL10 VDD VSS bitcell
XR10C15 BL15 BLB15 WL10 VDD VSS bitcell
* row 11
XR11C0 BL0 BLB0 WL11 VDD VSS bitcell
XR11C1 BL1 BLB1 WL11 VDD VSS bitcell
XR11C2 BL2 BLB2 WL11 VDD VSS bitcell
XR11C3 BL3 BLB3 WL11 VDD VSS bitcell
XR11C4 BL4 BLB4 WL11 VDD VSS bitcell
XR11C5 BL5 BLB5 WL11 VDD VSS bitcell
XR11C6 BL6 BLB6 WL11 VDD VSS bitcell
XR11C7 BL7 BLB7 WL11 VDD VSS bitcell
XR11C8 BL8 BLB8 WL11 VDD VSS bitcell
XR11C9 BL9 BLB9 WL11 VDD VSS bitcell
XR11C10 BL10 BLB10 WL11 VDD VSS bitcell
XR11C11 BL11 BLB11 WL11 VDD VSS bitcell
XR11C12 BL12 BLB12 WL11 VDD VSS bitcell
XR11C13 BL13 BLB13 WL11 VDD VSS bitcell
XR11C14 BL14 BLB14 WL11 VDD VSS bitcell
XR11C15 BL15 BLB15 WL11 VDD VSS bitcell
* row 12
XR12C0 BL0 BLB0 WL12 VDD VSS bitcell
XR12C1 BL1 BLB1 WL12 VDD VSS bitcell
XR12C2 BL2 BLB2 WL12 VDD VSS bitcell
XR12C3 BL3 BLB3 WL12 VDD VSS bitcell
XR12C4 BL4 BLB4 WL12 VDD VSS bitcell
XR12C5 BL5 BLB5 WL12 VDD VSS bitcell
XR12C6 BL6 BLB6 WL12 VDD VSS bitcell
XR12C7 BL7 BLB7 WL12 VDD VSS bitcell
XR12C8 BL8 BLB8 WL12 VDD VSS bitcell
XR12C9 BL9 BLB9 WL12 VDD VSS bitcell
XR12C10 BL10 BLB10 WL12 VDD VSS bitcell
XR12C11 BL11 BLB11 WL12 VDD VSS bitcell
XR12C12 BL12 BLB12 WL12 VDD VSS bitcell
XR12C13 BL13 BLB13 WL12 VDD VSS bitcell
XR12C14 BL14 BLB14 WL12 VDD VSS bitcell
XR12C15 BL15 BLB15 WL12 VDD VSS bitcell
* row 13
XR13C0 BL0 BLB0 WL13 VDD VSS bitcell
XR13C1 BL1 BLB1 WL13 VDD VSS bitcell
XR13C2 BL2 BLB2 WL13 VDD VSS bitcell
XR13C3 BL3 BLB3 WL13 VDD VSS bitcell
XR13C4 BL4 BLB4 WL13 VDD VSS bitcell
XR13C5 BL5 BLB5 WL13 VDD VSS bitcell
XR13C6 BL6 BLB6 WL13 VDD VSS bitcell
XR13C7 BL7 BLB7 WL13 VDD VSS bitcell
XR13C8 BL8 BLB8 WL13 VDD VSS bitcell
XR13C9 BL9 BLB9 WL13 VDD VSS bitcell
XR13C10 BL10 BLB10 WL13 VDD VSS bitcell
XR13C11 BL11 BLB11 WL13 VDD VSS bitcell
XR13C12 BL12 BLB12 WL13 VDD VSS bitcell
XR13C13 BL13 BLB13 WL13 VDD VSS bitcell
XR13C14 BL14 BLB14 WL13 VDD VSS bitcell
XR13C15 BL15 BLB15 WL13 VDD VSS bitcell
* row 14
XR14C0 BL0 BLB0 WL14 VDD VSS bitcell
XR14C1 BL1 BLB1 WL14 VDD VSS bitcell
XR14C2 BL2 BLB2 WL14 VDD VSS bitcell
XR14C3 BL3 BLB3 WL14 VDD VSS bitcell
XR14C4 BL4 BLB4 WL14 VDD VSS bitcell
XR14C5 BL5 BLB5 WL14 VDD VSS bitcell
XR14C6 BL6 BLB6 WL14 VDD VSS bitcell
XR14C7 BL7 BLB7 WL14 VDD VSS bitcell
XR14C8 BL8 BLB8 WL14 VDD VSS bitcell
XR14C9 BL9 BLB9 WL14 VDD VSS bitcell
XR14C10 BL10 BLB10 WL14 VDD VSS bitcell
XR14C11 BL11 BLB11 WL14 VDD VSS bitcell
XR14C12 BL12 BLB12 WL14 VDD VSS bitcell
XR14C13 BL13 BLB13 WL14 VDD VSS bitcell
XR14C14 BL14 BLB14 WL14 VDD VSS bitcell
XR14C15 BL15 BLB15 WL14 VDD VSS bitcell
* row 15
XR15C0 BL0 BLB0 WL15 VDD VSS bitcell
XR15C1 BL1 BLB1 WL15 VDD VSS bitcell
XR15C2 BL2 BLB2 WL15 VDD VSS bitcell
XR15C3 BL3 BLB3 WL15 VDD VSS bitcell
XR15C4 BL4 BLB4 WL15 VDD VSS bitcell
XR15C5 BL5 BLB5 WL15 VDD VSS bitcell
XR15C6 BL6 BLB6 WL15 VDD VSS bitcell
XR15C7 BL7 BLB7 WL15 VDD VSS bitcell
XR15C8 BL8 BLB8 WL15 VDD VSS bitcell
XR15C9 BL9 BLB9 WL15 VDD VSS bitcell
XR15C10 BL10 BLB10 WL15 VDD VSS bitcell
XR15C11 BL11 BLB11 WL15 VDD VSS bitcell
XR15C12 BL12 BLB12 WL15 VDD VSS bitcell
XR15C13 BL13 BLB13 WL15 VDD VSS bitcell
XR15C14 BL14 BLB14 WL15 VDD VSS bitcell
XR15C15 BL15 BLB15 WL15 VDD VSS bitcell

.ends array16
