* Bench read path: ports 0 and 1 of the critical column, from latched addresses to RD
* Entries 15 and 0 of bit 5 are full cells on the two half combs' checkpoint lines, the other
* 14 entries hang their read drains on the bitlines, the other 34 sense amplifiers load the
* six SAE lines and the other precharges PCHB, and the four idle ports' decoders load WLEN.
.subckt esstash_read_path RAQ03 RAQ02 RAQ01 RAQ00 REQ0 RAQ13 RAQ12 RAQ11 RAQ10 REQ1
+ WLEN PCHB SAE5 SAE4 SAE3 SAE2 SAE1 SAE0
+ ALHI3 ALHI2 ALHI1 ALHI0 RSHI3 RSHI2 RSHI1 RSHI0 ALLO3 ALLO2 ALLO1 ALLO0 RSLO3 RSLO2 RSLO1 RSLO0
+ RD0 RD1 VDD VSS

* decoders of ports 0 and 1
Xdec0 RAQ03 RAQ02 RAQ01 RAQ00 REQ0 WLEN
+ WL15P0 WL14P0 WL13P0 WL12P0 WL11P0 WL10P0 WL9P0 WL8P0 WL7P0 WL6P0 WL5P0 WL4P0 WL3P0 WL2P0 WL1P0 WL0P0
+ VDD VSS row_decoder
Xdec1 RAQ13 RAQ12 RAQ11 RAQ10 REQ1 WLEN
+ WL15P1 WL14P1 WL13P1 WL12P1 WL11P1 WL10P1 WL9P1 WL8P1 WL7P1 WL6P1 WL5P1 WL4P1 WL3P1 WL2P1 WL1P1 WL0P1
+ VDD VSS row_decoder

* ports 2 to 5 idle: their decoders still load WLEN, as in the slice
Xdecidle VSS VSS VSS VSS VSS WLEN
+ WL15PI WL14PI WL13PI WL12PI WL11PI WL10PI WL9PI WL8PI WL7PI WL6PI WL5PI WL4PI WL3PI WL2PI WL1PI WL0PI
+ VDD VSS row_decoder m=4

* wordline loads: rows 15 and 0 have bit 5 in full, the others are lumped
Xrow15 VSS VSS VSS VSS WL15P1 WL15P0 VSS VSS VSS esstash_row_load cells=5
Xrow14 VSS VSS VSS VSS WL14P1 WL14P0 VSS VSS VSS esstash_row_load cells=6
Xrow13 VSS VSS VSS VSS WL13P1 WL13P0 VSS VSS VSS esstash_row_load cells=6
Xrow12 VSS VSS VSS VSS WL12P1 WL12P0 VSS VSS VSS esstash_row_load cells=6
Xrow11 VSS VSS VSS VSS WL11P1 WL11P0 VSS VSS VSS esstash_row_load cells=6
Xrow10 VSS VSS VSS VSS WL10P1 WL10P0 VSS VSS VSS esstash_row_load cells=6
Xrow9 VSS VSS VSS VSS WL9P1 WL9P0 VSS VSS VSS esstash_row_load cells=6
Xrow8 VSS VSS VSS VSS WL8P1 WL8P0 VSS VSS VSS esstash_row_load cells=6
Xrow7 VSS VSS VSS VSS WL7P1 WL7P0 VSS VSS VSS esstash_row_load cells=6
Xrow6 VSS VSS VSS VSS WL6P1 WL6P0 VSS VSS VSS esstash_row_load cells=6
Xrow5 VSS VSS VSS VSS WL5P1 WL5P0 VSS VSS VSS esstash_row_load cells=6
Xrow4 VSS VSS VSS VSS WL4P1 WL4P0 VSS VSS VSS esstash_row_load cells=6
Xrow3 VSS VSS VSS VSS WL3P1 WL3P0 VSS VSS VSS esstash_row_load cells=6
Xrow2 VSS VSS VSS VSS WL2P1 WL2P0 VSS VSS VSS esstash_row_load cells=6
Xrow1 VSS VSS VSS VSS WL1P1 WL1P0 VSS VSS VSS esstash_row_load cells=6
Xrow0 VSS VSS VSS VSS WL0P1 WL0P0 VSS VSS VSS esstash_row_load cells=5

* critical column, ports 2 to 5 and the write ports idle
Xbit15 VSS VSS VSS VSS WL15P1 WL15P0 VSS VSS
+ VDD VDD VDD VDD RBL1 RBL0 VDD VDD VDD VDD RBLB1 RBLB0
+ VDD VDD VDD VDD ALHI3 ALHI2 ALHI1 ALHI0 RSHI3 RSHI2 RSHI1 RSHI0 VDD VSS rat_bit
Xbit0 VSS VSS VSS VSS WL0P1 WL0P0 VSS VSS
+ VDD VDD VDD VDD RBL1 RBL0 VDD VDD VDD VDD RBLB1 RBLB0
+ VDD VDD VDD VDD ALLO3 ALLO2 ALLO1 ALLO0 RSLO3 RSLO2 RSLO1 RSLO0 VDD VSS rat_bit
Xcolumn VDD VDD VDD VDD RBL1 RBL0 VDD VDD VDD VDD RBLB1 RBLB0
+ VDD VDD VDD VDD VSS esstash_column_load cells=14

* column periphery of ports 0 and 1, sense enables as in the slice
Xpc0 RBL0 RBLB0 PCHB VDD precharge
Xpc1 RBL1 RBLB1 PCHB VDD precharge
Xsa0 RBL0 RBLB0 SAE0 VDD RD0 VDD VSS sense_amp
Xsa1 RBL1 RBLB1 SAE1 VDD RD1 VDD VSS sense_amp
Xpcload VDD VDD PCHB VDD precharge m=34

* the other sense amplifiers on each SAE line; held idle, they load it as the real ones do
Xsaload0 VDD VDD SAE0 VSS IDLERD0 VDD VSS sense_amp m=5
Xsaload1 VDD VDD SAE1 VSS IDLERD1 VDD VSS sense_amp m=5
Xsaload2 VDD VDD SAE2 VSS IDLERD2 VDD VSS sense_amp m=6
Xsaload3 VDD VDD SAE3 VSS IDLERD3 VDD VSS sense_amp m=6
Xsaload4 VDD VDD SAE4 VSS IDLERD4 VDD VSS sense_amp m=6
Xsaload5 VDD VDD SAE5 VSS IDLERD5 VDD VSS sense_amp m=6

* RD loads: a core flip-flop's D pin and 10 fF of wire
Xff0 FFQ0 VSS RD0 VDD VDD VSS sg13g2_dfrbpq_1
Xff1 FFQ1 VSS RD1 VDD VDD VSS sg13g2_dfrbpq_1
XCRD0 RD0 VSS cparasitic C=10f
XCRD1 RD1 VSS cparasitic C=10f
.ends
