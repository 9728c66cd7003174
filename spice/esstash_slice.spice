* Esstash slice: 16 x 6 checkpointed RAT, critical row 15 and critical column 5 in full

* Only entry 15 (all bits) and bit 5 (all entries) are full rat_bit cells. Every other
* cell appears as the devices it hangs on a simulated line (lumped with m), and the 75
* cells outside the critical row and column as two lumped rat_bit (m = 35 and 40), one on
* each half of the checkpoint comb. The full cells are the drawn bit cell's extraction and
* carry their own wire, as do the two lumped cells on the checkpoint lines. A cell lumped
* onto a wordline or bitline carries the line capacitance that the drawn cell (12.1 by
* 11.2 um) adds to that line, as the kit's cparasitic: 4.29 fF on a read wordline, 5.86 fF
* on a write wordline, 3.30 fF on a read bitline and 3.77 fF on a write bitline.

* wordlines of a row, as the devices and wire of its lumped cells
* Each lumped cell hangs two read access gates on each RWL and two write pass gates on
* each WWL; tying drain and source to VSS gives the full channel capacitance when on.
.subckt esstash_row_load RWL[5] RWL[4] RWL[3] RWL[2] RWL[1] RWL[0] WWL[1] WWL[0] VSS cells=5
XCR5 RWL[5] VSS cparasitic C={cells*4.29f}
XCR4 RWL[4] VSS cparasitic C={cells*4.29f}
XCR3 RWL[3] VSS cparasitic C={cells*4.29f}
XCR2 RWL[2] VSS cparasitic C={cells*4.29f}
XCR1 RWL[1] VSS cparasitic C={cells*4.29f}
XCR0 RWL[0] VSS cparasitic C={cells*4.29f}
XCW1 WWL[1] VSS cparasitic C={cells*5.86f}
XCW0 WWL[0] VSS cparasitic C={cells*5.86f}
XMR5 VSS RWL[5] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={2*cells}
XMR4 VSS RWL[4] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={2*cells}
XMR3 VSS RWL[3] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={2*cells}
XMR2 VSS RWL[2] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={2*cells}
XMR1 VSS RWL[1] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={2*cells}
XMR0 VSS RWL[0] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={2*cells}
XMW1 VSS WWL[1] VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m={2*cells}
XMW0 VSS WWL[0] VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m={2*cells}
.ends

* bitlines of a column, as the devices and wire of its lumped cells
* An unselected cell puts one off access drain on each read bitline and one off pass
* drain on each write bitline.
.subckt esstash_column_load RBL[5] RBL[4] RBL[3] RBL[2] RBL[1] RBL[0] RBLB[5] RBLB[4] RBLB[3] RBLB[2] RBLB[1] RBLB[0] WBL[1] WBL[0] WBLB[1] WBLB[0] VSS cells=15
XCR5 RBL[5] VSS cparasitic C={cells*3.30f}
XCR4 RBL[4] VSS cparasitic C={cells*3.30f}
XCR3 RBL[3] VSS cparasitic C={cells*3.30f}
XCR2 RBL[2] VSS cparasitic C={cells*3.30f}
XCR1 RBL[1] VSS cparasitic C={cells*3.30f}
XCR0 RBL[0] VSS cparasitic C={cells*3.30f}
XCRB5 RBLB[5] VSS cparasitic C={cells*3.30f}
XCRB4 RBLB[4] VSS cparasitic C={cells*3.30f}
XCRB3 RBLB[3] VSS cparasitic C={cells*3.30f}
XCRB2 RBLB[2] VSS cparasitic C={cells*3.30f}
XCRB1 RBLB[1] VSS cparasitic C={cells*3.30f}
XCRB0 RBLB[0] VSS cparasitic C={cells*3.30f}
XCW1 WBL[1] VSS cparasitic C={cells*3.77f}
XCW0 WBL[0] VSS cparasitic C={cells*3.77f}
XCWB1 WBLB[1] VSS cparasitic C={cells*3.77f}
XCWB0 WBLB[0] VSS cparasitic C={cells*3.77f}
XMR5 RBL[5] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMR4 RBL[4] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMR3 RBL[3] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMR2 RBL[2] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMR1 RBL[1] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMR0 RBL[0] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMRB5 RBLB[5] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMRB4 RBLB[4] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMRB3 RBLB[3] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMRB2 RBLB[2] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMRB1 RBLB[1] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMRB0 RBLB[0] VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m={cells}
XMW1 WBL[1] VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m={cells}
XMW0 WBL[0] VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m={cells}
XMWB1 WBLB[1] VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m={cells}
XMWB0 WBLB[0] VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m={cells}
.ends

* column periphery: six read ports and two write ports of one bit
* Each port's SAE arrives gated by its RE, so the sense amplifier's own enable is tied on.
.subckt esstash_column_io RBL[5] RBL[4] RBL[3] RBL[2] RBL[1] RBL[0] RBLB[5] RBLB[4] RBLB[3] RBLB[2] RBLB[1] RBLB[0] WBL[1] WBL[0] WBLB[1] WBLB[0]
+ RD[5] RD[4] RD[3] RD[2] RD[1] RD[0] D[1] D[0] SAE[5] SAE[4] SAE[3] SAE[2] SAE[1] SAE[0] WEN[1] WEN[0] PCHB VDD VSS
XPC5 RBL[5] RBLB[5] PCHB VDD precharge
XPC4 RBL[4] RBLB[4] PCHB VDD precharge
XPC3 RBL[3] RBLB[3] PCHB VDD precharge
XPC2 RBL[2] RBLB[2] PCHB VDD precharge
XPC1 RBL[1] RBLB[1] PCHB VDD precharge
XPC0 RBL[0] RBLB[0] PCHB VDD precharge
XSA5 RBL[5] RBLB[5] SAE[5] VDD RD[5] VDD VSS sense_amp
XSA4 RBL[4] RBLB[4] SAE[4] VDD RD[4] VDD VSS sense_amp
XSA3 RBL[3] RBLB[3] SAE[3] VDD RD[3] VDD VSS sense_amp
XSA2 RBL[2] RBLB[2] SAE[2] VDD RD[2] VDD VSS sense_amp
XSA1 RBL[1] RBLB[1] SAE[1] VDD RD[1] VDD VSS sense_amp
XSA0 RBL[0] RBLB[0] SAE[0] VDD RD[0] VDD VSS sense_amp
XWD1 D[1] WEN[1] WBL[1] WBLB[1] VDD VSS write_driver
XWD0 D[0] WEN[0] WBL[0] WBLB[0] VDD VSS write_driver

.ends

* clock distribution
* One buffer drives the 39 read-side latches and the timing block. The write inputs are
* not captured, so there is no falling-edge clock.
.subckt esstash_clock CLK CLKR VDD VSS
XCKR CLKR CLK VDD VSS sg13g2_buf_16
XCCR CLKR VSS cparasitic C=60f
.ends

* read-side latch groups
.subckt esstash_latch4 D[3] D[2] D[1] D[0] CLK Q[3] Q[2] Q[1] Q[0] VDD VSS
X3 D[3] CLK Q[3] VDD VSS in_latch
X2 D[2] CLK Q[2] VDD VSS in_latch
X1 D[1] CLK Q[1] VDD VSS in_latch
X0 D[0] CLK Q[0] VDD VSS in_latch
.ends

.subckt esstash_latch6 D[5] D[4] D[3] D[2] D[1] D[0] CLK Q[5] Q[4] Q[3] Q[2] Q[1] Q[0] VDD VSS
X5 D[5] CLK Q[5] VDD VSS in_latch
X4 D[4] CLK Q[4] VDD VSS in_latch
X3 D[3] CLK Q[3] VDD VSS in_latch
X2 D[2] CLK Q[2] VDD VSS in_latch
X1 D[1] CLK Q[1] VDD VSS in_latch
X0 D[0] CLK Q[0] VDD VSS in_latch
.ends

* the slice
.subckt esstash_slice CLK MODE
+ RE[5] RE[4] RE[3] RE[2] RE[1] RE[0]
+ RA0[3] RA0[2] RA0[1] RA0[0]
+ RA1[3] RA1[2] RA1[1] RA1[0]
+ RA2[3] RA2[2] RA2[1] RA2[0]
+ RA3[3] RA3[2] RA3[1] RA3[0]
+ RA4[3] RA4[2] RA4[1] RA4[0]
+ RA5[3] RA5[2] RA5[1] RA5[0]
+ WE[1] WE[0]
+ WA0[3] WA0[2] WA0[1] WA0[0]
+ WA1[3] WA1[2] WA1[1] WA1[0]
+ WD0[5] WD0[4] WD0[3] WD0[2] WD0[1] WD0[0]
+ WD1[5] WD1[4] WD1[3] WD1[2] WD1[1] WD1[0]
+ ALLOC[3] ALLOC[2] ALLOC[1] ALLOC[0]
+ RESTORE[3] RESTORE[2] RESTORE[1] RESTORE[0]
+ RD0[5] RD0[4] RD0[3] RD0[2] RD0[1] RD0[0]
+ RD1[5] RD1[4] RD1[3] RD1[2] RD1[1] RD1[0]
+ RD2[5] RD2[4] RD2[3] RD2[2] RD2[1] RD2[0]
+ RD3[5] RD3[4] RD3[3] RD3[2] RD3[1] RD3[0]
+ RD4[5] RD4[4] RD4[3] RD4[2] RD4[1] RD4[0]
+ RD5[5] RD5[4] RD5[3] RD5[2] RD5[1] RD5[0]
+ VDD VSS

Xclock CLK CLKR VDD VSS esstash_clock

* read-side latches, transparent while CLK is low
Xralat0 RA0[3] RA0[2] RA0[1] RA0[0] CLKR RAQ0[3] RAQ0[2] RAQ0[1] RAQ0[0] VDD VSS esstash_latch4
Xralat1 RA1[3] RA1[2] RA1[1] RA1[0] CLKR RAQ1[3] RAQ1[2] RAQ1[1] RAQ1[0] VDD VSS esstash_latch4
Xralat2 RA2[3] RA2[2] RA2[1] RA2[0] CLKR RAQ2[3] RAQ2[2] RAQ2[1] RAQ2[0] VDD VSS esstash_latch4
Xralat3 RA3[3] RA3[2] RA3[1] RA3[0] CLKR RAQ3[3] RAQ3[2] RAQ3[1] RAQ3[0] VDD VSS esstash_latch4
Xralat4 RA4[3] RA4[2] RA4[1] RA4[0] CLKR RAQ4[3] RAQ4[2] RAQ4[1] RAQ4[0] VDD VSS esstash_latch4
Xralat5 RA5[3] RA5[2] RA5[1] RA5[0] CLKR RAQ5[3] RAQ5[2] RAQ5[1] RAQ5[0] VDD VSS esstash_latch4
Xrelat RE[5] RE[4] RE[3] RE[2] RE[1] RE[0] CLKR REQ[5] REQ[4] REQ[3] REQ[2] REQ[1] REQ[0] VDD VSS esstash_latch6
Xallat ALLOC[3] ALLOC[2] ALLOC[1] ALLOC[0] CLKR AI[3] AI[2] AI[1] AI[0] VDD VSS esstash_latch4
Xrslat RESTORE[3] RESTORE[2] RESTORE[1] RESTORE[0] CLKR RI[3] RI[2] RI[1] RI[0] VDD VSS esstash_latch4
Xmodelat MODE CLKR MODEQ VDD VSS in_latch

* timing and checkpoint lines
Xtiming CLKR MODEQ REQ[5] REQ[4] REQ[3] REQ[2] REQ[1] REQ[0] RESTORING RESTORING_LOW WLEN
+ SAE[5] SAE[4] SAE[3] SAE[2] SAE[1] SAE[0] PCHB CKEN WWEN VDD VSS timing
* one line driver a half comb, so each sees 48 cells; both drive RESTORING and RESTORING_LOW
Xckpthi AI[3] AI[2] AI[1] AI[0] RI[3] RI[2] RI[1] RI[0] CKEN ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0]
+ RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] RESTORING RESTORING_LOW VDD VSS ckpt_driver
Xckptlo AI[3] AI[2] AI[1] AI[0] RI[3] RI[2] RI[1] RI[0] CKEN ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0]
+ RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] RESTORING RESTORING_LOW VDD VSS ckpt_driver
XCPCHB PCHB VSS cparasitic C=80f
* each port's SAE runs across the six columns, about 100 um of Metal3
XCSAE5 SAE[5] VSS cparasitic C=20f
XCSAE4 SAE[4] VSS cparasitic C=20f
XCSAE3 SAE[3] VSS cparasitic C=20f
XCSAE2 SAE[2] VSS cparasitic C=20f
XCSAE1 SAE[1] VSS cparasitic C=20f
XCSAE0 SAE[0] VSS cparasitic C=20f

* write pulses, straight from the WE pins
XWEN1 WEN[1] WE[1] WWEN VDD VSS sg13g2_and2_2
XWEN0 WEN[0] WE[0] WWEN VDD VSS sg13g2_and2_2

* row decoders, six read ports then two write ports
Xrdec0 RAQ0[3] RAQ0[2] RAQ0[1] RAQ0[0] REQ[0] WLEN
+ RWL15[0] RWL14[0] RWL13[0] RWL12[0] RWL11[0] RWL10[0] RWL9[0] RWL8[0] RWL7[0] RWL6[0] RWL5[0] RWL4[0] RWL3[0] RWL2[0] RWL1[0] RWL0[0] VDD VSS row_decoder
Xrdec1 RAQ1[3] RAQ1[2] RAQ1[1] RAQ1[0] REQ[1] WLEN
+ RWL15[1] RWL14[1] RWL13[1] RWL12[1] RWL11[1] RWL10[1] RWL9[1] RWL8[1] RWL7[1] RWL6[1] RWL5[1] RWL4[1] RWL3[1] RWL2[1] RWL1[1] RWL0[1] VDD VSS row_decoder
Xrdec2 RAQ2[3] RAQ2[2] RAQ2[1] RAQ2[0] REQ[2] WLEN
+ RWL15[2] RWL14[2] RWL13[2] RWL12[2] RWL11[2] RWL10[2] RWL9[2] RWL8[2] RWL7[2] RWL6[2] RWL5[2] RWL4[2] RWL3[2] RWL2[2] RWL1[2] RWL0[2] VDD VSS row_decoder
Xrdec3 RAQ3[3] RAQ3[2] RAQ3[1] RAQ3[0] REQ[3] WLEN
+ RWL15[3] RWL14[3] RWL13[3] RWL12[3] RWL11[3] RWL10[3] RWL9[3] RWL8[3] RWL7[3] RWL6[3] RWL5[3] RWL4[3] RWL3[3] RWL2[3] RWL1[3] RWL0[3] VDD VSS row_decoder
Xrdec4 RAQ4[3] RAQ4[2] RAQ4[1] RAQ4[0] REQ[4] WLEN
+ RWL15[4] RWL14[4] RWL13[4] RWL12[4] RWL11[4] RWL10[4] RWL9[4] RWL8[4] RWL7[4] RWL6[4] RWL5[4] RWL4[4] RWL3[4] RWL2[4] RWL1[4] RWL0[4] VDD VSS row_decoder
Xrdec5 RAQ5[3] RAQ5[2] RAQ5[1] RAQ5[0] REQ[5] WLEN
+ RWL15[5] RWL14[5] RWL13[5] RWL12[5] RWL11[5] RWL10[5] RWL9[5] RWL8[5] RWL7[5] RWL6[5] RWL5[5] RWL4[5] RWL3[5] RWL2[5] RWL1[5] RWL0[5] VDD VSS row_decoder
Xwdec0 WA0[3] WA0[2] WA0[1] WA0[0] WE[0] WWEN
+ WWL15[0] WWL14[0] WWL13[0] WWL12[0] WWL11[0] WWL10[0] WWL9[0] WWL8[0] WWL7[0] WWL6[0] WWL5[0] WWL4[0] WWL3[0] WWL2[0] WWL1[0] WWL0[0] VDD VSS row_decoder
Xwdec1 WA1[3] WA1[2] WA1[1] WA1[0] WE[1] WWEN
+ WWL15[1] WWL14[1] WWL13[1] WWL12[1] WWL11[1] WWL10[1] WWL9[1] WWL8[1] WWL7[1] WWL6[1] WWL5[1] WWL4[1] WWL3[1] WWL2[1] WWL1[1] WWL0[1] VDD VSS row_decoder


* critical row 15, all six bits
Xbit15_0 RWL15[5] RWL15[4] RWL15[3] RWL15[2] RWL15[1] RWL15[0]
+ WWL15[1] WWL15[0]
+ RBL0[5] RBL0[4] RBL0[3] RBL0[2] RBL0[1] RBL0[0]
+ RBLB0[5] RBLB0[4] RBLB0[3] RBLB0[2] RBLB0[1] RBLB0[0]
+ WBL0[1] WBL0[0] WBLB0[1] WBLB0[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit15_1 RWL15[5] RWL15[4] RWL15[3] RWL15[2] RWL15[1] RWL15[0]
+ WWL15[1] WWL15[0]
+ RBL1[5] RBL1[4] RBL1[3] RBL1[2] RBL1[1] RBL1[0]
+ RBLB1[5] RBLB1[4] RBLB1[3] RBLB1[2] RBLB1[1] RBLB1[0]
+ WBL1[1] WBL1[0] WBLB1[1] WBLB1[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit15_2 RWL15[5] RWL15[4] RWL15[3] RWL15[2] RWL15[1] RWL15[0]
+ WWL15[1] WWL15[0]
+ RBL2[5] RBL2[4] RBL2[3] RBL2[2] RBL2[1] RBL2[0]
+ RBLB2[5] RBLB2[4] RBLB2[3] RBLB2[2] RBLB2[1] RBLB2[0]
+ WBL2[1] WBL2[0] WBLB2[1] WBLB2[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit15_3 RWL15[5] RWL15[4] RWL15[3] RWL15[2] RWL15[1] RWL15[0]
+ WWL15[1] WWL15[0]
+ RBL3[5] RBL3[4] RBL3[3] RBL3[2] RBL3[1] RBL3[0]
+ RBLB3[5] RBLB3[4] RBLB3[3] RBLB3[2] RBLB3[1] RBLB3[0]
+ WBL3[1] WBL3[0] WBLB3[1] WBLB3[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit15_4 RWL15[5] RWL15[4] RWL15[3] RWL15[2] RWL15[1] RWL15[0]
+ WWL15[1] WWL15[0]
+ RBL4[5] RBL4[4] RBL4[3] RBL4[2] RBL4[1] RBL4[0]
+ RBLB4[5] RBLB4[4] RBLB4[3] RBLB4[2] RBLB4[1] RBLB4[0]
+ WBL4[1] WBL4[0] WBLB4[1] WBLB4[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit15_5 RWL15[5] RWL15[4] RWL15[3] RWL15[2] RWL15[1] RWL15[0]
+ WWL15[1] WWL15[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit

* critical column 5, entries 14 to 0
Xbit14_5 RWL14[5] RWL14[4] RWL14[3] RWL14[2] RWL14[1] RWL14[0]
+ WWL14[1] WWL14[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit13_5 RWL13[5] RWL13[4] RWL13[3] RWL13[2] RWL13[1] RWL13[0]
+ WWL13[1] WWL13[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit12_5 RWL12[5] RWL12[4] RWL12[3] RWL12[2] RWL12[1] RWL12[0]
+ WWL12[1] WWL12[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit11_5 RWL11[5] RWL11[4] RWL11[3] RWL11[2] RWL11[1] RWL11[0]
+ WWL11[1] WWL11[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit10_5 RWL10[5] RWL10[4] RWL10[3] RWL10[2] RWL10[1] RWL10[0]
+ WWL10[1] WWL10[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit9_5 RWL9[5] RWL9[4] RWL9[3] RWL9[2] RWL9[1] RWL9[0]
+ WWL9[1] WWL9[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit8_5 RWL8[5] RWL8[4] RWL8[3] RWL8[2] RWL8[1] RWL8[0]
+ WWL8[1] WWL8[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit
Xbit7_5 RWL7[5] RWL7[4] RWL7[3] RWL7[2] RWL7[1] RWL7[0]
+ WWL7[1] WWL7[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit
Xbit6_5 RWL6[5] RWL6[4] RWL6[3] RWL6[2] RWL6[1] RWL6[0]
+ WWL6[1] WWL6[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit
Xbit5_5 RWL5[5] RWL5[4] RWL5[3] RWL5[2] RWL5[1] RWL5[0]
+ WWL5[1] WWL5[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit
Xbit4_5 RWL4[5] RWL4[4] RWL4[3] RWL4[2] RWL4[1] RWL4[0]
+ WWL4[1] WWL4[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit
Xbit3_5 RWL3[5] RWL3[4] RWL3[3] RWL3[2] RWL3[1] RWL3[0]
+ WWL3[1] WWL3[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit
Xbit2_5 RWL2[5] RWL2[4] RWL2[3] RWL2[2] RWL2[1] RWL2[0]
+ WWL2[1] WWL2[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit
Xbit1_5 RWL1[5] RWL1[4] RWL1[3] RWL1[2] RWL1[1] RWL1[0]
+ WWL1[1] WWL1[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit
Xbit0_5 RWL0[5] RWL0[4] RWL0[3] RWL0[2] RWL0[1] RWL0[0]
+ WWL0[1] WWL0[0]
+ RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit


* the other 75 cells on the checkpoint lines and the supply
* Their ports are idle, so their wordlines sit at VSS and their bitlines at VDD. Rows 8 to
* 15 hang 35 of them on the upper half comb, rows 0 to 7 hang 40 on the lower one.
Xbitresthi VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD
+ ALLOCHI[3] ALLOCHI[2] ALLOCHI[1] ALLOCHI[0] RESTOREHI[3] RESTOREHI[2] RESTOREHI[1] RESTOREHI[0] VDD VSS rat_bit m=35
Xbitrestlo VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD
+ ALLOCLO[3] ALLOCLO[2] ALLOCLO[1] ALLOCLO[0] RESTORELO[3] RESTORELO[2] RESTORELO[1] RESTORELO[0] VDD VSS rat_bit m=40

* checkpoint line spine
* The lumped cells on each half comb are the drawn cell, which carries its own line, so
* only the 90 um of spine (eight rows of 11.2 um) on Metal3 at 0.2 fF/um is added.
XCALHI3 ALLOCHI[3] VSS cparasitic C=18f
XCALHI2 ALLOCHI[2] VSS cparasitic C=18f
XCALHI1 ALLOCHI[1] VSS cparasitic C=18f
XCALHI0 ALLOCHI[0] VSS cparasitic C=18f
XCRSHI3 RESTOREHI[3] VSS cparasitic C=18f
XCRSHI2 RESTOREHI[2] VSS cparasitic C=18f
XCRSHI1 RESTOREHI[1] VSS cparasitic C=18f
XCRSHI0 RESTOREHI[0] VSS cparasitic C=18f
XCALLO3 ALLOCLO[3] VSS cparasitic C=18f
XCALLO2 ALLOCLO[2] VSS cparasitic C=18f
XCALLO1 ALLOCLO[1] VSS cparasitic C=18f
XCALLO0 ALLOCLO[0] VSS cparasitic C=18f
XCRSLO3 RESTORELO[3] VSS cparasitic C=18f
XCRSLO2 RESTORELO[2] VSS cparasitic C=18f
XCRSLO1 RESTORELO[1] VSS cparasitic C=18f
XCRSLO0 RESTORELO[0] VSS cparasitic C=18f

* lumped cells on the wordlines
Xrowload14 RWL14[5] RWL14[4] RWL14[3] RWL14[2] RWL14[1] RWL14[0] WWL14[1] WWL14[0] VSS esstash_row_load
Xrowload13 RWL13[5] RWL13[4] RWL13[3] RWL13[2] RWL13[1] RWL13[0] WWL13[1] WWL13[0] VSS esstash_row_load
Xrowload12 RWL12[5] RWL12[4] RWL12[3] RWL12[2] RWL12[1] RWL12[0] WWL12[1] WWL12[0] VSS esstash_row_load
Xrowload11 RWL11[5] RWL11[4] RWL11[3] RWL11[2] RWL11[1] RWL11[0] WWL11[1] WWL11[0] VSS esstash_row_load
Xrowload10 RWL10[5] RWL10[4] RWL10[3] RWL10[2] RWL10[1] RWL10[0] WWL10[1] WWL10[0] VSS esstash_row_load
Xrowload9 RWL9[5] RWL9[4] RWL9[3] RWL9[2] RWL9[1] RWL9[0] WWL9[1] WWL9[0] VSS esstash_row_load
Xrowload8 RWL8[5] RWL8[4] RWL8[3] RWL8[2] RWL8[1] RWL8[0] WWL8[1] WWL8[0] VSS esstash_row_load
Xrowload7 RWL7[5] RWL7[4] RWL7[3] RWL7[2] RWL7[1] RWL7[0] WWL7[1] WWL7[0] VSS esstash_row_load
Xrowload6 RWL6[5] RWL6[4] RWL6[3] RWL6[2] RWL6[1] RWL6[0] WWL6[1] WWL6[0] VSS esstash_row_load
Xrowload5 RWL5[5] RWL5[4] RWL5[3] RWL5[2] RWL5[1] RWL5[0] WWL5[1] WWL5[0] VSS esstash_row_load
Xrowload4 RWL4[5] RWL4[4] RWL4[3] RWL4[2] RWL4[1] RWL4[0] WWL4[1] WWL4[0] VSS esstash_row_load
Xrowload3 RWL3[5] RWL3[4] RWL3[3] RWL3[2] RWL3[1] RWL3[0] WWL3[1] WWL3[0] VSS esstash_row_load
Xrowload2 RWL2[5] RWL2[4] RWL2[3] RWL2[2] RWL2[1] RWL2[0] WWL2[1] WWL2[0] VSS esstash_row_load
Xrowload1 RWL1[5] RWL1[4] RWL1[3] RWL1[2] RWL1[1] RWL1[0] WWL1[1] WWL1[0] VSS esstash_row_load
Xrowload0 RWL0[5] RWL0[4] RWL0[3] RWL0[2] RWL0[1] RWL0[0] WWL0[1] WWL0[0] VSS esstash_row_load

* bitlines of the lumped entries
Xcolload0 RBL0[5] RBL0[4] RBL0[3] RBL0[2] RBL0[1] RBL0[0]
+ RBLB0[5] RBLB0[4] RBLB0[3] RBLB0[2] RBLB0[1] RBLB0[0]
+ WBL0[1] WBL0[0] WBLB0[1] WBLB0[0] VSS esstash_column_load
Xcolload1 RBL1[5] RBL1[4] RBL1[3] RBL1[2] RBL1[1] RBL1[0]
+ RBLB1[5] RBLB1[4] RBLB1[3] RBLB1[2] RBLB1[1] RBLB1[0]
+ WBL1[1] WBL1[0] WBLB1[1] WBLB1[0] VSS esstash_column_load
Xcolload2 RBL2[5] RBL2[4] RBL2[3] RBL2[2] RBL2[1] RBL2[0]
+ RBLB2[5] RBLB2[4] RBLB2[3] RBLB2[2] RBLB2[1] RBLB2[0]
+ WBL2[1] WBL2[0] WBLB2[1] WBLB2[0] VSS esstash_column_load
Xcolload3 RBL3[5] RBL3[4] RBL3[3] RBL3[2] RBL3[1] RBL3[0]
+ RBLB3[5] RBLB3[4] RBLB3[3] RBLB3[2] RBLB3[1] RBLB3[0]
+ WBL3[1] WBL3[0] WBLB3[1] WBLB3[0] VSS esstash_column_load
Xcolload4 RBL4[5] RBL4[4] RBL4[3] RBL4[2] RBL4[1] RBL4[0]
+ RBLB4[5] RBLB4[4] RBLB4[3] RBLB4[2] RBLB4[1] RBLB4[0]
+ WBL4[1] WBL4[0] WBLB4[1] WBLB4[0] VSS esstash_column_load

* column periphery
Xio0 RBL0[5] RBL0[4] RBL0[3] RBL0[2] RBL0[1] RBL0[0]
+ RBLB0[5] RBLB0[4] RBLB0[3] RBLB0[2] RBLB0[1] RBLB0[0]
+ WBL0[1] WBL0[0] WBLB0[1] WBLB0[0]
+ RD5[0] RD4[0] RD3[0] RD2[0] RD1[0] RD0[0] WD1[0] WD0[0] SAE[5] SAE[4] SAE[3] SAE[2] SAE[1] SAE[0] WEN[1] WEN[0] PCHB VDD VSS esstash_column_io
Xio1 RBL1[5] RBL1[4] RBL1[3] RBL1[2] RBL1[1] RBL1[0]
+ RBLB1[5] RBLB1[4] RBLB1[3] RBLB1[2] RBLB1[1] RBLB1[0]
+ WBL1[1] WBL1[0] WBLB1[1] WBLB1[0]
+ RD5[1] RD4[1] RD3[1] RD2[1] RD1[1] RD0[1] WD1[1] WD0[1] SAE[5] SAE[4] SAE[3] SAE[2] SAE[1] SAE[0] WEN[1] WEN[0] PCHB VDD VSS esstash_column_io
Xio2 RBL2[5] RBL2[4] RBL2[3] RBL2[2] RBL2[1] RBL2[0]
+ RBLB2[5] RBLB2[4] RBLB2[3] RBLB2[2] RBLB2[1] RBLB2[0]
+ WBL2[1] WBL2[0] WBLB2[1] WBLB2[0]
+ RD5[2] RD4[2] RD3[2] RD2[2] RD1[2] RD0[2] WD1[2] WD0[2] SAE[5] SAE[4] SAE[3] SAE[2] SAE[1] SAE[0] WEN[1] WEN[0] PCHB VDD VSS esstash_column_io
Xio3 RBL3[5] RBL3[4] RBL3[3] RBL3[2] RBL3[1] RBL3[0]
+ RBLB3[5] RBLB3[4] RBLB3[3] RBLB3[2] RBLB3[1] RBLB3[0]
+ WBL3[1] WBL3[0] WBLB3[1] WBLB3[0]
+ RD5[3] RD4[3] RD3[3] RD2[3] RD1[3] RD0[3] WD1[3] WD0[3] SAE[5] SAE[4] SAE[3] SAE[2] SAE[1] SAE[0] WEN[1] WEN[0] PCHB VDD VSS esstash_column_io
Xio4 RBL4[5] RBL4[4] RBL4[3] RBL4[2] RBL4[1] RBL4[0]
+ RBLB4[5] RBLB4[4] RBLB4[3] RBLB4[2] RBLB4[1] RBLB4[0]
+ WBL4[1] WBL4[0] WBLB4[1] WBLB4[0]
+ RD5[4] RD4[4] RD3[4] RD2[4] RD1[4] RD0[4] WD1[4] WD0[4] SAE[5] SAE[4] SAE[3] SAE[2] SAE[1] SAE[0] WEN[1] WEN[0] PCHB VDD VSS esstash_column_io
Xio5 RBL5[5] RBL5[4] RBL5[3] RBL5[2] RBL5[1] RBL5[0]
+ RBLB5[5] RBLB5[4] RBLB5[3] RBLB5[2] RBLB5[1] RBLB5[0]
+ WBL5[1] WBL5[0] WBLB5[1] WBLB5[0]
+ RD5[5] RD4[5] RD3[5] RD2[5] RD1[5] RD0[5] WD1[5] WD0[5] SAE[5] SAE[4] SAE[3] SAE[2] SAE[1] SAE[0] WEN[1] WEN[0] PCHB VDD VSS esstash_column_io
.ends
