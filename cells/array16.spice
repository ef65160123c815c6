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

* WIRE LOAD
* Estimated until the array is drawn, at 0.2 fF/um of wire from a cell pitch
* of 3.6 um along the wordline and 3.0 um along the bitline: 0.6 fF a cell on
* each bitline and 0.72 fF a cell on each wordline.
CBL0R0 BL0 VSS 0.6f
CBL0R1 BL0 VSS 0.6f
CBL0R2 BL0 VSS 0.6f
CBL0R3 BL0 VSS 0.6f
CBL0R4 BL0 VSS 0.6f
CBL0R5 BL0 VSS 0.6f
CBL0R6 BL0 VSS 0.6f
CBL0R7 BL0 VSS 0.6f
CBL0R8 BL0 VSS 0.6f
CBL0R9 BL0 VSS 0.6f
CBL0R10 BL0 VSS 0.6f
CBL0R11 BL0 VSS 0.6f
CBL0R12 BL0 VSS 0.6f
CBL0R13 BL0 VSS 0.6f
CBL0R14 BL0 VSS 0.6f
CBL0R15 BL0 VSS 0.6f
CBLB0R0 BLB0 VSS 0.6f
CBLB0R1 BLB0 VSS 0.6f
CBLB0R2 BLB0 VSS 0.6f
CBLB0R3 BLB0 VSS 0.6f
CBLB0R4 BLB0 VSS 0.6f
CBLB0R5 BLB0 VSS 0.6f
CBLB0R6 BLB0 VSS 0.6f
CBLB0R7 BLB0 VSS 0.6f
CBLB0R8 BLB0 VSS 0.6f
CBLB0R9 BLB0 VSS 0.6f
CBLB0R10 BLB0 VSS 0.6f
CBLB0R11 BLB0 VSS 0.6f
CBLB0R12 BLB0 VSS 0.6f
CBLB0R13 BLB0 VSS 0.6f
CBLB0R14 BLB0 VSS 0.6f
CBLB0R15 BLB0 VSS 0.6f
CBL1R0 BL1 VSS 0.6f
CBL1R1 BL1 VSS 0.6f
CBL1R2 BL1 VSS 0.6f
CBL1R3 BL1 VSS 0.6f
CBL1R4 BL1 VSS 0.6f
CBL1R5 BL1 VSS 0.6f
CBL1R6 BL1 VSS 0.6f
CBL1R7 BL1 VSS 0.6f
CBL1R8 BL1 VSS 0.6f
CBL1R9 BL1 VSS 0.6f
CBL1R10 BL1 VSS 0.6f
CBL1R11 BL1 VSS 0.6f
CBL1R12 BL1 VSS 0.6f
CBL1R13 BL1 VSS 0.6f
CBL1R14 BL1 VSS 0.6f
CBL1R15 BL1 VSS 0.6f
CBLB1R0 BLB1 VSS 0.6f
CBLB1R1 BLB1 VSS 0.6f
CBLB1R2 BLB1 VSS 0.6f
CBLB1R3 BLB1 VSS 0.6f
CBLB1R4 BLB1 VSS 0.6f
CBLB1R5 BLB1 VSS 0.6f
CBLB1R6 BLB1 VSS 0.6f
CBLB1R7 BLB1 VSS 0.6f
CBLB1R8 BLB1 VSS 0.6f
CBLB1R9 BLB1 VSS 0.6f
CBLB1R10 BLB1 VSS 0.6f
CBLB1R11 BLB1 VSS 0.6f
CBLB1R12 BLB1 VSS 0.6f
CBLB1R13 BLB1 VSS 0.6f
CBLB1R14 BLB1 VSS 0.6f
CBLB1R15 BLB1 VSS 0.6f
CBL2R0 BL2 VSS 0.6f
CBL2R1 BL2 VSS 0.6f
CBL2R2 BL2 VSS 0.6f
CBL2R3 BL2 VSS 0.6f
CBL2R4 BL2 VSS 0.6f
CBL2R5 BL2 VSS 0.6f
CBL2R6 BL2 VSS 0.6f
CBL2R7 BL2 VSS 0.6f
CBL2R8 BL2 VSS 0.6f
CBL2R9 BL2 VSS 0.6f
CBL2R10 BL2 VSS 0.6f
CBL2R11 BL2 VSS 0.6f
CBL2R12 BL2 VSS 0.6f
CBL2R13 BL2 VSS 0.6f
CBL2R14 BL2 VSS 0.6f
CBL2R15 BL2 VSS 0.6f
CBLB2R0 BLB2 VSS 0.6f
CBLB2R1 BLB2 VSS 0.6f
CBLB2R2 BLB2 VSS 0.6f
CBLB2R3 BLB2 VSS 0.6f
CBLB2R4 BLB2 VSS 0.6f
CBLB2R5 BLB2 VSS 0.6f
CBLB2R6 BLB2 VSS 0.6f
CBLB2R7 BLB2 VSS 0.6f
CBLB2R8 BLB2 VSS 0.6f
CBLB2R9 BLB2 VSS 0.6f
CBLB2R10 BLB2 VSS 0.6f
CBLB2R11 BLB2 VSS 0.6f
CBLB2R12 BLB2 VSS 0.6f
CBLB2R13 BLB2 VSS 0.6f
CBLB2R14 BLB2 VSS 0.6f
CBLB2R15 BLB2 VSS 0.6f
CBL3R0 BL3 VSS 0.6f
CBL3R1 BL3 VSS 0.6f
CBL3R2 BL3 VSS 0.6f
CBL3R3 BL3 VSS 0.6f
CBL3R4 BL3 VSS 0.6f
CBL3R5 BL3 VSS 0.6f
CBL3R6 BL3 VSS 0.6f
CBL3R7 BL3 VSS 0.6f
CBL3R8 BL3 VSS 0.6f
CBL3R9 BL3 VSS 0.6f
CBL3R10 BL3 VSS 0.6f
CBL3R11 BL3 VSS 0.6f
CBL3R12 BL3 VSS 0.6f
CBL3R13 BL3 VSS 0.6f
CBL3R14 BL3 VSS 0.6f
CBL3R15 BL3 VSS 0.6f
CBLB3R0 BLB3 VSS 0.6f
CBLB3R1 BLB3 VSS 0.6f
CBLB3R2 BLB3 VSS 0.6f
CBLB3R3 BLB3 VSS 0.6f
CBLB3R4 BLB3 VSS 0.6f
CBLB3R5 BLB3 VSS 0.6f
CBLB3R6 BLB3 VSS 0.6f
CBLB3R7 BLB3 VSS 0.6f
CBLB3R8 BLB3 VSS 0.6f
CBLB3R9 BLB3 VSS 0.6f
CBLB3R10 BLB3 VSS 0.6f
CBLB3R11 BLB3 VSS 0.6f
CBLB3R12 BLB3 VSS 0.6f
CBLB3R13 BLB3 VSS 0.6f
CBLB3R14 BLB3 VSS 0.6f
CBLB3R15 BLB3 VSS 0.6f
CBL4R0 BL4 VSS 0.6f
CBL4R1 BL4 VSS 0.6f
CBL4R2 BL4 VSS 0.6f
CBL4R3 BL4 VSS 0.6f
CBL4R4 BL4 VSS 0.6f
CBL4R5 BL4 VSS 0.6f
CBL4R6 BL4 VSS 0.6f
CBL4R7 BL4 VSS 0.6f
CBL4R8 BL4 VSS 0.6f
CBL4R9 BL4 VSS 0.6f
CBL4R10 BL4 VSS 0.6f
CBL4R11 BL4 VSS 0.6f
CBL4R12 BL4 VSS 0.6f
CBL4R13 BL4 VSS 0.6f
CBL4R14 BL4 VSS 0.6f
CBL4R15 BL4 VSS 0.6f
CBLB4R0 BLB4 VSS 0.6f
CBLB4R1 BLB4 VSS 0.6f
CBLB4R2 BLB4 VSS 0.6f
CBLB4R3 BLB4 VSS 0.6f
CBLB4R4 BLB4 VSS 0.6f
CBLB4R5 BLB4 VSS 0.6f
CBLB4R6 BLB4 VSS 0.6f
CBLB4R7 BLB4 VSS 0.6f
CBLB4R8 BLB4 VSS 0.6f
CBLB4R9 BLB4 VSS 0.6f
CBLB4R10 BLB4 VSS 0.6f
CBLB4R11 BLB4 VSS 0.6f
CBLB4R12 BLB4 VSS 0.6f
CBLB4R13 BLB4 VSS 0.6f
CBLB4R14 BLB4 VSS 0.6f
CBLB4R15 BLB4 VSS 0.6f
CBL5R0 BL5 VSS 0.6f
CBL5R1 BL5 VSS 0.6f
CBL5R2 BL5 VSS 0.6f
CBL5R3 BL5 VSS 0.6f
CBL5R4 BL5 VSS 0.6f
CBL5R5 BL5 VSS 0.6f
CBL5R6 BL5 VSS 0.6f
CBL5R7 BL5 VSS 0.6f
CBL5R8 BL5 VSS 0.6f
CBL5R9 BL5 VSS 0.6f
CBL5R10 BL5 VSS 0.6f
CBL5R11 BL5 VSS 0.6f
CBL5R12 BL5 VSS 0.6f
CBL5R13 BL5 VSS 0.6f
CBL5R14 BL5 VSS 0.6f
CBL5R15 BL5 VSS 0.6f
CBLB5R0 BLB5 VSS 0.6f
CBLB5R1 BLB5 VSS 0.6f
CBLB5R2 BLB5 VSS 0.6f
CBLB5R3 BLB5 VSS 0.6f
CBLB5R4 BLB5 VSS 0.6f
CBLB5R5 BLB5 VSS 0.6f
CBLB5R6 BLB5 VSS 0.6f
CBLB5R7 BLB5 VSS 0.6f
CBLB5R8 BLB5 VSS 0.6f
CBLB5R9 BLB5 VSS 0.6f
CBLB5R10 BLB5 VSS 0.6f
CBLB5R11 BLB5 VSS 0.6f
CBLB5R12 BLB5 VSS 0.6f
CBLB5R13 BLB5 VSS 0.6f
CBLB5R14 BLB5 VSS 0.6f
CBLB5R15 BLB5 VSS 0.6f
CBL6R0 BL6 VSS 0.6f
CBL6R1 BL6 VSS 0.6f
CBL6R2 BL6 VSS 0.6f
CBL6R3 BL6 VSS 0.6f
CBL6R4 BL6 VSS 0.6f
CBL6R5 BL6 VSS 0.6f
CBL6R6 BL6 VSS 0.6f
CBL6R7 BL6 VSS 0.6f
CBL6R8 BL6 VSS 0.6f
CBL6R9 BL6 VSS 0.6f
CBL6R10 BL6 VSS 0.6f
CBL6R11 BL6 VSS 0.6f
CBL6R12 BL6 VSS 0.6f
CBL6R13 BL6 VSS 0.6f
CBL6R14 BL6 VSS 0.6f
CBL6R15 BL6 VSS 0.6f
CBLB6R0 BLB6 VSS 0.6f
CBLB6R1 BLB6 VSS 0.6f
CBLB6R2 BLB6 VSS 0.6f
CBLB6R3 BLB6 VSS 0.6f
CBLB6R4 BLB6 VSS 0.6f
CBLB6R5 BLB6 VSS 0.6f
CBLB6R6 BLB6 VSS 0.6f
CBLB6R7 BLB6 VSS 0.6f
CBLB6R8 BLB6 VSS 0.6f
CBLB6R9 BLB6 VSS 0.6f
CBLB6R10 BLB6 VSS 0.6f
CBLB6R11 BLB6 VSS 0.6f
CBLB6R12 BLB6 VSS 0.6f
CBLB6R13 BLB6 VSS 0.6f
CBLB6R14 BLB6 VSS 0.6f
CBLB6R15 BLB6 VSS 0.6f
CBL7R0 BL7 VSS 0.6f
CBL7R1 BL7 VSS 0.6f
CBL7R2 BL7 VSS 0.6f
CBL7R3 BL7 VSS 0.6f
CBL7R4 BL7 VSS 0.6f
CBL7R5 BL7 VSS 0.6f
CBL7R6 BL7 VSS 0.6f
CBL7R7 BL7 VSS 0.6f
CBL7R8 BL7 VSS 0.6f
CBL7R9 BL7 VSS 0.6f
CBL7R10 BL7 VSS 0.6f
CBL7R11 BL7 VSS 0.6f
CBL7R12 BL7 VSS 0.6f
CBL7R13 BL7 VSS 0.6f
CBL7R14 BL7 VSS 0.6f
CBL7R15 BL7 VSS 0.6f
CBLB7R0 BLB7 VSS 0.6f
CBLB7R1 BLB7 VSS 0.6f
CBLB7R2 BLB7 VSS 0.6f
CBLB7R3 BLB7 VSS 0.6f
CBLB7R4 BLB7 VSS 0.6f
CBLB7R5 BLB7 VSS 0.6f
CBLB7R6 BLB7 VSS 0.6f
CBLB7R7 BLB7 VSS 0.6f
CBLB7R8 BLB7 VSS 0.6f
CBLB7R9 BLB7 VSS 0.6f
CBLB7R10 BLB7 VSS 0.6f
CBLB7R11 BLB7 VSS 0.6f
CBLB7R12 BLB7 VSS 0.6f
CBLB7R13 BLB7 VSS 0.6f
CBLB7R14 BLB7 VSS 0.6f
CBLB7R15 BLB7 VSS 0.6f
CBL8R0 BL8 VSS 0.6f
CBL8R1 BL8 VSS 0.6f
CBL8R2 BL8 VSS 0.6f
CBL8R3 BL8 VSS 0.6f
CBL8R4 BL8 VSS 0.6f
CBL8R5 BL8 VSS 0.6f
CBL8R6 BL8 VSS 0.6f
CBL8R7 BL8 VSS 0.6f
CBL8R8 BL8 VSS 0.6f
CBL8R9 BL8 VSS 0.6f
CBL8R10 BL8 VSS 0.6f
CBL8R11 BL8 VSS 0.6f
CBL8R12 BL8 VSS 0.6f
CBL8R13 BL8 VSS 0.6f
CBL8R14 BL8 VSS 0.6f
CBL8R15 BL8 VSS 0.6f
CBLB8R0 BLB8 VSS 0.6f
CBLB8R1 BLB8 VSS 0.6f
CBLB8R2 BLB8 VSS 0.6f
CBLB8R3 BLB8 VSS 0.6f
CBLB8R4 BLB8 VSS 0.6f
CBLB8R5 BLB8 VSS 0.6f
CBLB8R6 BLB8 VSS 0.6f
CBLB8R7 BLB8 VSS 0.6f
CBLB8R8 BLB8 VSS 0.6f
CBLB8R9 BLB8 VSS 0.6f
CBLB8R10 BLB8 VSS 0.6f
CBLB8R11 BLB8 VSS 0.6f
CBLB8R12 BLB8 VSS 0.6f
CBLB8R13 BLB8 VSS 0.6f
CBLB8R14 BLB8 VSS 0.6f
CBLB8R15 BLB8 VSS 0.6f
CBL9R0 BL9 VSS 0.6f
CBL9R1 BL9 VSS 0.6f
CBL9R2 BL9 VSS 0.6f
CBL9R3 BL9 VSS 0.6f
CBL9R4 BL9 VSS 0.6f
CBL9R5 BL9 VSS 0.6f
CBL9R6 BL9 VSS 0.6f
CBL9R7 BL9 VSS 0.6f
CBL9R8 BL9 VSS 0.6f
CBL9R9 BL9 VSS 0.6f
CBL9R10 BL9 VSS 0.6f
CBL9R11 BL9 VSS 0.6f
CBL9R12 BL9 VSS 0.6f
CBL9R13 BL9 VSS 0.6f
CBL9R14 BL9 VSS 0.6f
CBL9R15 BL9 VSS 0.6f
CBLB9R0 BLB9 VSS 0.6f
CBLB9R1 BLB9 VSS 0.6f
CBLB9R2 BLB9 VSS 0.6f
CBLB9R3 BLB9 VSS 0.6f
CBLB9R4 BLB9 VSS 0.6f
CBLB9R5 BLB9 VSS 0.6f
CBLB9R6 BLB9 VSS 0.6f
CBLB9R7 BLB9 VSS 0.6f
CBLB9R8 BLB9 VSS 0.6f
CBLB9R9 BLB9 VSS 0.6f
CBLB9R10 BLB9 VSS 0.6f
CBLB9R11 BLB9 VSS 0.6f
CBLB9R12 BLB9 VSS 0.6f
CBLB9R13 BLB9 VSS 0.6f
CBLB9R14 BLB9 VSS 0.6f
CBLB9R15 BLB9 VSS 0.6f
CBL10R0 BL10 VSS 0.6f
CBL10R1 BL10 VSS 0.6f
CBL10R2 BL10 VSS 0.6f
CBL10R3 BL10 VSS 0.6f
CBL10R4 BL10 VSS 0.6f
CBL10R5 BL10 VSS 0.6f
CBL10R6 BL10 VSS 0.6f
CBL10R7 BL10 VSS 0.6f
CBL10R8 BL10 VSS 0.6f
CBL10R9 BL10 VSS 0.6f
CBL10R10 BL10 VSS 0.6f
CBL10R11 BL10 VSS 0.6f
CBL10R12 BL10 VSS 0.6f
CBL10R13 BL10 VSS 0.6f
CBL10R14 BL10 VSS 0.6f
CBL10R15 BL10 VSS 0.6f
CBLB10R0 BLB10 VSS 0.6f
CBLB10R1 BLB10 VSS 0.6f
CBLB10R2 BLB10 VSS 0.6f
CBLB10R3 BLB10 VSS 0.6f
CBLB10R4 BLB10 VSS 0.6f
CBLB10R5 BLB10 VSS 0.6f
CBLB10R6 BLB10 VSS 0.6f
CBLB10R7 BLB10 VSS 0.6f
CBLB10R8 BLB10 VSS 0.6f
CBLB10R9 BLB10 VSS 0.6f
CBLB10R10 BLB10 VSS 0.6f
CBLB10R11 BLB10 VSS 0.6f
CBLB10R12 BLB10 VSS 0.6f
CBLB10R13 BLB10 VSS 0.6f
CBLB10R14 BLB10 VSS 0.6f
CBLB10R15 BLB10 VSS 0.6f
CBL11R0 BL11 VSS 0.6f
CBL11R1 BL11 VSS 0.6f
CBL11R2 BL11 VSS 0.6f
CBL11R3 BL11 VSS 0.6f
CBL11R4 BL11 VSS 0.6f
CBL11R5 BL11 VSS 0.6f
CBL11R6 BL11 VSS 0.6f
CBL11R7 BL11 VSS 0.6f
CBL11R8 BL11 VSS 0.6f
CBL11R9 BL11 VSS 0.6f
CBL11R10 BL11 VSS 0.6f
CBL11R11 BL11 VSS 0.6f
CBL11R12 BL11 VSS 0.6f
CBL11R13 BL11 VSS 0.6f
CBL11R14 BL11 VSS 0.6f
CBL11R15 BL11 VSS 0.6f
CBLB11R0 BLB11 VSS 0.6f
CBLB11R1 BLB11 VSS 0.6f
CBLB11R2 BLB11 VSS 0.6f
CBLB11R3 BLB11 VSS 0.6f
CBLB11R4 BLB11 VSS 0.6f
CBLB11R5 BLB11 VSS 0.6f
CBLB11R6 BLB11 VSS 0.6f
CBLB11R7 BLB11 VSS 0.6f
CBLB11R8 BLB11 VSS 0.6f
CBLB11R9 BLB11 VSS 0.6f
CBLB11R10 BLB11 VSS 0.6f
CBLB11R11 BLB11 VSS 0.6f
CBLB11R12 BLB11 VSS 0.6f
CBLB11R13 BLB11 VSS 0.6f
CBLB11R14 BLB11 VSS 0.6f
CBLB11R15 BLB11 VSS 0.6f
CBL12R0 BL12 VSS 0.6f
CBL12R1 BL12 VSS 0.6f
CBL12R2 BL12 VSS 0.6f
CBL12R3 BL12 VSS 0.6f
CBL12R4 BL12 VSS 0.6f
CBL12R5 BL12 VSS 0.6f
CBL12R6 BL12 VSS 0.6f
CBL12R7 BL12 VSS 0.6f
CBL12R8 BL12 VSS 0.6f
CBL12R9 BL12 VSS 0.6f
CBL12R10 BL12 VSS 0.6f
CBL12R11 BL12 VSS 0.6f
CBL12R12 BL12 VSS 0.6f
CBL12R13 BL12 VSS 0.6f
CBL12R14 BL12 VSS 0.6f
CBL12R15 BL12 VSS 0.6f
CBLB12R0 BLB12 VSS 0.6f
CBLB12R1 BLB12 VSS 0.6f
CBLB12R2 BLB12 VSS 0.6f
CBLB12R3 BLB12 VSS 0.6f
CBLB12R4 BLB12 VSS 0.6f
CBLB12R5 BLB12 VSS 0.6f
CBLB12R6 BLB12 VSS 0.6f
CBLB12R7 BLB12 VSS 0.6f
CBLB12R8 BLB12 VSS 0.6f
CBLB12R9 BLB12 VSS 0.6f
CBLB12R10 BLB12 VSS 0.6f
CBLB12R11 BLB12 VSS 0.6f
CBLB12R12 BLB12 VSS 0.6f
CBLB12R13 BLB12 VSS 0.6f
CBLB12R14 BLB12 VSS 0.6f
CBLB12R15 BLB12 VSS 0.6f
CBL13R0 BL13 VSS 0.6f
CBL13R1 BL13 VSS 0.6f
CBL13R2 BL13 VSS 0.6f
CBL13R3 BL13 VSS 0.6f
CBL13R4 BL13 VSS 0.6f
CBL13R5 BL13 VSS 0.6f
CBL13R6 BL13 VSS 0.6f
CBL13R7 BL13 VSS 0.6f
CBL13R8 BL13 VSS 0.6f
CBL13R9 BL13 VSS 0.6f
CBL13R10 BL13 VSS 0.6f
CBL13R11 BL13 VSS 0.6f
CBL13R12 BL13 VSS 0.6f
CBL13R13 BL13 VSS 0.6f
CBL13R14 BL13 VSS 0.6f
CBL13R15 BL13 VSS 0.6f
CBLB13R0 BLB13 VSS 0.6f
CBLB13R1 BLB13 VSS 0.6f
CBLB13R2 BLB13 VSS 0.6f
CBLB13R3 BLB13 VSS 0.6f
CBLB13R4 BLB13 VSS 0.6f
CBLB13R5 BLB13 VSS 0.6f
CBLB13R6 BLB13 VSS 0.6f
CBLB13R7 BLB13 VSS 0.6f
CBLB13R8 BLB13 VSS 0.6f
CBLB13R9 BLB13 VSS 0.6f
CBLB13R10 BLB13 VSS 0.6f
CBLB13R11 BLB13 VSS 0.6f
CBLB13R12 BLB13 VSS 0.6f
CBLB13R13 BLB13 VSS 0.6f
CBLB13R14 BLB13 VSS 0.6f
CBLB13R15 BLB13 VSS 0.6f
CBL14R0 BL14 VSS 0.6f
CBL14R1 BL14 VSS 0.6f
CBL14R2 BL14 VSS 0.6f
CBL14R3 BL14 VSS 0.6f
CBL14R4 BL14 VSS 0.6f
CBL14R5 BL14 VSS 0.6f
CBL14R6 BL14 VSS 0.6f
CBL14R7 BL14 VSS 0.6f
CBL14R8 BL14 VSS 0.6f
CBL14R9 BL14 VSS 0.6f
CBL14R10 BL14 VSS 0.6f
CBL14R11 BL14 VSS 0.6f
CBL14R12 BL14 VSS 0.6f
CBL14R13 BL14 VSS 0.6f
CBL14R14 BL14 VSS 0.6f
CBL14R15 BL14 VSS 0.6f
CBLB14R0 BLB14 VSS 0.6f
CBLB14R1 BLB14 VSS 0.6f
CBLB14R2 BLB14 VSS 0.6f
CBLB14R3 BLB14 VSS 0.6f
CBLB14R4 BLB14 VSS 0.6f
CBLB14R5 BLB14 VSS 0.6f
CBLB14R6 BLB14 VSS 0.6f
CBLB14R7 BLB14 VSS 0.6f
CBLB14R8 BLB14 VSS 0.6f
CBLB14R9 BLB14 VSS 0.6f
CBLB14R10 BLB14 VSS 0.6f
CBLB14R11 BLB14 VSS 0.6f
CBLB14R12 BLB14 VSS 0.6f
CBLB14R13 BLB14 VSS 0.6f
CBLB14R14 BLB14 VSS 0.6f
CBLB14R15 BLB14 VSS 0.6f
CBL15R0 BL15 VSS 0.6f
CBL15R1 BL15 VSS 0.6f
CBL15R2 BL15 VSS 0.6f
CBL15R3 BL15 VSS 0.6f
CBL15R4 BL15 VSS 0.6f
CBL15R5 BL15 VSS 0.6f
CBL15R6 BL15 VSS 0.6f
CBL15R7 BL15 VSS 0.6f
CBL15R8 BL15 VSS 0.6f
CBL15R9 BL15 VSS 0.6f
CBL15R10 BL15 VSS 0.6f
CBL15R11 BL15 VSS 0.6f
CBL15R12 BL15 VSS 0.6f
CBL15R13 BL15 VSS 0.6f
CBL15R14 BL15 VSS 0.6f
CBL15R15 BL15 VSS 0.6f
CBLB15R0 BLB15 VSS 0.6f
CBLB15R1 BLB15 VSS 0.6f
CBLB15R2 BLB15 VSS 0.6f
CBLB15R3 BLB15 VSS 0.6f
CBLB15R4 BLB15 VSS 0.6f
CBLB15R5 BLB15 VSS 0.6f
CBLB15R6 BLB15 VSS 0.6f
CBLB15R7 BLB15 VSS 0.6f
CBLB15R8 BLB15 VSS 0.6f
CBLB15R9 BLB15 VSS 0.6f
CBLB15R10 BLB15 VSS 0.6f
CBLB15R11 BLB15 VSS 0.6f
CBLB15R12 BLB15 VSS 0.6f
CBLB15R13 BLB15 VSS 0.6f
CBLB15R14 BLB15 VSS 0.6f
CBLB15R15 BLB15 VSS 0.6f
CWL0C0 WL0 VSS 0.72f
CWL0C1 WL0 VSS 0.72f
CWL0C2 WL0 VSS 0.72f
CWL0C3 WL0 VSS 0.72f
CWL0C4 WL0 VSS 0.72f
CWL0C5 WL0 VSS 0.72f
CWL0C6 WL0 VSS 0.72f
CWL0C7 WL0 VSS 0.72f
CWL0C8 WL0 VSS 0.72f
CWL0C9 WL0 VSS 0.72f
CWL0C10 WL0 VSS 0.72f
CWL0C11 WL0 VSS 0.72f
CWL0C12 WL0 VSS 0.72f
CWL0C13 WL0 VSS 0.72f
CWL0C14 WL0 VSS 0.72f
CWL0C15 WL0 VSS 0.72f
CWL1C0 WL1 VSS 0.72f
CWL1C1 WL1 VSS 0.72f
CWL1C2 WL1 VSS 0.72f
CWL1C3 WL1 VSS 0.72f
CWL1C4 WL1 VSS 0.72f
CWL1C5 WL1 VSS 0.72f
CWL1C6 WL1 VSS 0.72f
CWL1C7 WL1 VSS 0.72f
CWL1C8 WL1 VSS 0.72f
CWL1C9 WL1 VSS 0.72f
CWL1C10 WL1 VSS 0.72f
CWL1C11 WL1 VSS 0.72f
CWL1C12 WL1 VSS 0.72f
CWL1C13 WL1 VSS 0.72f
CWL1C14 WL1 VSS 0.72f
CWL1C15 WL1 VSS 0.72f
CWL2C0 WL2 VSS 0.72f
CWL2C1 WL2 VSS 0.72f
CWL2C2 WL2 VSS 0.72f
CWL2C3 WL2 VSS 0.72f
CWL2C4 WL2 VSS 0.72f
CWL2C5 WL2 VSS 0.72f
CWL2C6 WL2 VSS 0.72f
CWL2C7 WL2 VSS 0.72f
CWL2C8 WL2 VSS 0.72f
CWL2C9 WL2 VSS 0.72f
CWL2C10 WL2 VSS 0.72f
CWL2C11 WL2 VSS 0.72f
CWL2C12 WL2 VSS 0.72f
CWL2C13 WL2 VSS 0.72f
CWL2C14 WL2 VSS 0.72f
CWL2C15 WL2 VSS 0.72f
CWL3C0 WL3 VSS 0.72f
CWL3C1 WL3 VSS 0.72f
CWL3C2 WL3 VSS 0.72f
CWL3C3 WL3 VSS 0.72f
CWL3C4 WL3 VSS 0.72f
CWL3C5 WL3 VSS 0.72f
CWL3C6 WL3 VSS 0.72f
CWL3C7 WL3 VSS 0.72f
CWL3C8 WL3 VSS 0.72f
CWL3C9 WL3 VSS 0.72f
CWL3C10 WL3 VSS 0.72f
CWL3C11 WL3 VSS 0.72f
CWL3C12 WL3 VSS 0.72f
CWL3C13 WL3 VSS 0.72f
CWL3C14 WL3 VSS 0.72f
CWL3C15 WL3 VSS 0.72f
CWL4C0 WL4 VSS 0.72f
CWL4C1 WL4 VSS 0.72f
CWL4C2 WL4 VSS 0.72f
CWL4C3 WL4 VSS 0.72f
CWL4C4 WL4 VSS 0.72f
CWL4C5 WL4 VSS 0.72f
CWL4C6 WL4 VSS 0.72f
CWL4C7 WL4 VSS 0.72f
CWL4C8 WL4 VSS 0.72f
CWL4C9 WL4 VSS 0.72f
CWL4C10 WL4 VSS 0.72f
CWL4C11 WL4 VSS 0.72f
CWL4C12 WL4 VSS 0.72f
CWL4C13 WL4 VSS 0.72f
CWL4C14 WL4 VSS 0.72f
CWL4C15 WL4 VSS 0.72f
CWL5C0 WL5 VSS 0.72f
CWL5C1 WL5 VSS 0.72f
CWL5C2 WL5 VSS 0.72f
CWL5C3 WL5 VSS 0.72f
CWL5C4 WL5 VSS 0.72f
CWL5C5 WL5 VSS 0.72f
CWL5C6 WL5 VSS 0.72f
CWL5C7 WL5 VSS 0.72f
CWL5C8 WL5 VSS 0.72f
CWL5C9 WL5 VSS 0.72f
CWL5C10 WL5 VSS 0.72f
CWL5C11 WL5 VSS 0.72f
CWL5C12 WL5 VSS 0.72f
CWL5C13 WL5 VSS 0.72f
CWL5C14 WL5 VSS 0.72f
CWL5C15 WL5 VSS 0.72f
CWL6C0 WL6 VSS 0.72f
CWL6C1 WL6 VSS 0.72f
CWL6C2 WL6 VSS 0.72f
CWL6C3 WL6 VSS 0.72f
CWL6C4 WL6 VSS 0.72f
CWL6C5 WL6 VSS 0.72f
CWL6C6 WL6 VSS 0.72f
CWL6C7 WL6 VSS 0.72f
CWL6C8 WL6 VSS 0.72f
CWL6C9 WL6 VSS 0.72f
CWL6C10 WL6 VSS 0.72f
CWL6C11 WL6 VSS 0.72f
CWL6C12 WL6 VSS 0.72f
CWL6C13 WL6 VSS 0.72f
CWL6C14 WL6 VSS 0.72f
CWL6C15 WL6 VSS 0.72f
CWL7C0 WL7 VSS 0.72f
CWL7C1 WL7 VSS 0.72f
CWL7C2 WL7 VSS 0.72f
CWL7C3 WL7 VSS 0.72f
CWL7C4 WL7 VSS 0.72f
CWL7C5 WL7 VSS 0.72f
CWL7C6 WL7 VSS 0.72f
CWL7C7 WL7 VSS 0.72f
CWL7C8 WL7 VSS 0.72f
CWL7C9 WL7 VSS 0.72f
CWL7C10 WL7 VSS 0.72f
CWL7C11 WL7 VSS 0.72f
CWL7C12 WL7 VSS 0.72f
CWL7C13 WL7 VSS 0.72f
CWL7C14 WL7 VSS 0.72f
CWL7C15 WL7 VSS 0.72f
CWL8C0 WL8 VSS 0.72f
CWL8C1 WL8 VSS 0.72f
CWL8C2 WL8 VSS 0.72f
CWL8C3 WL8 VSS 0.72f
CWL8C4 WL8 VSS 0.72f
CWL8C5 WL8 VSS 0.72f
CWL8C6 WL8 VSS 0.72f
CWL8C7 WL8 VSS 0.72f
CWL8C8 WL8 VSS 0.72f
CWL8C9 WL8 VSS 0.72f
CWL8C10 WL8 VSS 0.72f
CWL8C11 WL8 VSS 0.72f
CWL8C12 WL8 VSS 0.72f
CWL8C13 WL8 VSS 0.72f
CWL8C14 WL8 VSS 0.72f
CWL8C15 WL8 VSS 0.72f
CWL9C0 WL9 VSS 0.72f
CWL9C1 WL9 VSS 0.72f
CWL9C2 WL9 VSS 0.72f
CWL9C3 WL9 VSS 0.72f
CWL9C4 WL9 VSS 0.72f
CWL9C5 WL9 VSS 0.72f
CWL9C6 WL9 VSS 0.72f
CWL9C7 WL9 VSS 0.72f
CWL9C8 WL9 VSS 0.72f
CWL9C9 WL9 VSS 0.72f
CWL9C10 WL9 VSS 0.72f
CWL9C11 WL9 VSS 0.72f
CWL9C12 WL9 VSS 0.72f
CWL9C13 WL9 VSS 0.72f
CWL9C14 WL9 VSS 0.72f
CWL9C15 WL9 VSS 0.72f
CWL10C0 WL10 VSS 0.72f
CWL10C1 WL10 VSS 0.72f
CWL10C2 WL10 VSS 0.72f
CWL10C3 WL10 VSS 0.72f
CWL10C4 WL10 VSS 0.72f
CWL10C5 WL10 VSS 0.72f
CWL10C6 WL10 VSS 0.72f
CWL10C7 WL10 VSS 0.72f
CWL10C8 WL10 VSS 0.72f
CWL10C9 WL10 VSS 0.72f
CWL10C10 WL10 VSS 0.72f
CWL10C11 WL10 VSS 0.72f
CWL10C12 WL10 VSS 0.72f
CWL10C13 WL10 VSS 0.72f
CWL10C14 WL10 VSS 0.72f
CWL10C15 WL10 VSS 0.72f
CWL11C0 WL11 VSS 0.72f
CWL11C1 WL11 VSS 0.72f
CWL11C2 WL11 VSS 0.72f
CWL11C3 WL11 VSS 0.72f
CWL11C4 WL11 VSS 0.72f
CWL11C5 WL11 VSS 0.72f
CWL11C6 WL11 VSS 0.72f
CWL11C7 WL11 VSS 0.72f
CWL11C8 WL11 VSS 0.72f
CWL11C9 WL11 VSS 0.72f
CWL11C10 WL11 VSS 0.72f
CWL11C11 WL11 VSS 0.72f
CWL11C12 WL11 VSS 0.72f
CWL11C13 WL11 VSS 0.72f
CWL11C14 WL11 VSS 0.72f
CWL11C15 WL11 VSS 0.72f
CWL12C0 WL12 VSS 0.72f
CWL12C1 WL12 VSS 0.72f
CWL12C2 WL12 VSS 0.72f
CWL12C3 WL12 VSS 0.72f
CWL12C4 WL12 VSS 0.72f
CWL12C5 WL12 VSS 0.72f
CWL12C6 WL12 VSS 0.72f
CWL12C7 WL12 VSS 0.72f
CWL12C8 WL12 VSS 0.72f
CWL12C9 WL12 VSS 0.72f
CWL12C10 WL12 VSS 0.72f
CWL12C11 WL12 VSS 0.72f
CWL12C12 WL12 VSS 0.72f
CWL12C13 WL12 VSS 0.72f
CWL12C14 WL12 VSS 0.72f
CWL12C15 WL12 VSS 0.72f
CWL13C0 WL13 VSS 0.72f
CWL13C1 WL13 VSS 0.72f
CWL13C2 WL13 VSS 0.72f
CWL13C3 WL13 VSS 0.72f
CWL13C4 WL13 VSS 0.72f
CWL13C5 WL13 VSS 0.72f
CWL13C6 WL13 VSS 0.72f
CWL13C7 WL13 VSS 0.72f
CWL13C8 WL13 VSS 0.72f
CWL13C9 WL13 VSS 0.72f
CWL13C10 WL13 VSS 0.72f
CWL13C11 WL13 VSS 0.72f
CWL13C12 WL13 VSS 0.72f
CWL13C13 WL13 VSS 0.72f
CWL13C14 WL13 VSS 0.72f
CWL13C15 WL13 VSS 0.72f
CWL14C0 WL14 VSS 0.72f
CWL14C1 WL14 VSS 0.72f
CWL14C2 WL14 VSS 0.72f
CWL14C3 WL14 VSS 0.72f
CWL14C4 WL14 VSS 0.72f
CWL14C5 WL14 VSS 0.72f
CWL14C6 WL14 VSS 0.72f
CWL14C7 WL14 VSS 0.72f
CWL14C8 WL14 VSS 0.72f
CWL14C9 WL14 VSS 0.72f
CWL14C10 WL14 VSS 0.72f
CWL14C11 WL14 VSS 0.72f
CWL14C12 WL14 VSS 0.72f
CWL14C13 WL14 VSS 0.72f
CWL14C14 WL14 VSS 0.72f
CWL14C15 WL14 VSS 0.72f
CWL15C0 WL15 VSS 0.72f
CWL15C1 WL15 VSS 0.72f
CWL15C2 WL15 VSS 0.72f
CWL15C3 WL15 VSS 0.72f
CWL15C4 WL15 VSS 0.72f
CWL15C5 WL15 VSS 0.72f
CWL15C6 WL15 VSS 0.72f
CWL15C7 WL15 VSS 0.72f
CWL15C8 WL15 VSS 0.72f
CWL15C9 WL15 VSS 0.72f
CWL15C10 WL15 VSS 0.72f
CWL15C11 WL15 VSS 0.72f
CWL15C12 WL15 VSS 0.72f
CWL15C13 WL15 VSS 0.72f
CWL15C14 WL15 VSS 0.72f
CWL15C15 WL15 VSS 0.72f

.ends array16
