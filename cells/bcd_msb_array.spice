* ------------------------------------------------------------------------------
* bcd_msb_array.spice: MSB and reference source array, the drawn core
* ------------------------------------------------------------------------------
* Unit device: the LSB unit of bcd_lsb_array, w=2 l=8 (1.953 uA at VBN); every
* segment is made of it (multiplicity n), because the kit scales corner
* threshold shifts by 1/W and 1/L: one device keeps the MSB/LSB ratio over
* corners. A segment's mismatch is that of n units (mult = m): about 0.35 %
* of 59 LSB = 0.2 LSB a cell, far inside the trim span of +-4.8 LSB.
* MSB cell: main 59 LSB (segments 15+15+15+14 units) and a 5-bit trim;
* reference: main 44 LSB (4 x 11) and a 7-bit trim (datasheet section 4.1).
* Cascode per segment: n units of w=2 l=0.5 at VBC; its drain is the cell node
* S, which goes to the cell's switch pair in bcd_driver.
* No wire loads here: they come from the drawn array's extraction.
* Hazard: the supplies come right after S15, because ngspice's parameter pass
* rewrites a node named like the parameter vdd late on a long instance line.
* VDD: the trim bits' off-state switches return their current to it.
* XDUM: the ring of dummy units at the array edge, all terminals at VSS.
.include bcd_trim.spice

.subckt bcd_msb_array S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ VBN VBC VDD VSS TM0 TM1 TM2 TM3 TM4 TM5 TM6 TM7 TM8 TM9 TM10 TM11 TM12 TM13
+ TM14 TM15 TM16 TM17 TM18 TM19 TM20 TM21 TM22 TM23 TM24 TM25 TM26 TM27 TM28
+ TM29 TM30 TM31 TM32 TM33 TM34 TM35 TM36 TM37 TM38 TM39 TM40 TM41 TM42 TM43
+ TM44 TM45 TM46 TM47 TM48 TM49 TM50 TM51 TM52 TM53 TM54 TM55 TM56 TM57 TM58
+ TM59 TM60 TM61 TM62 TM63 TM64 TM65 TM66 TM67 TM68 TM69 TM70 TM71 TM72 TM73
+ TM74 TR0 TR1 TR2 TR3 TR4 TR5 TR6 RND0 RND1 RND2 RND3 RND4 RND5 RND6 RND7
+ RND8 RND9 RND10 RND11 RND12 RND13 RND14 RND15
XC0 S0 TM0 TM1 TM2 TM3 TM4 RND0 VBN VBC VDD VSS bcd_msb_cell
XC1 S1 TM5 TM6 TM7 TM8 TM9 RND1 VBN VBC VDD VSS bcd_msb_cell
XC2 S2 TM10 TM11 TM12 TM13 TM14 RND2 VBN VBC VDD VSS bcd_msb_cell
XC3 S3 TM15 TM16 TM17 TM18 TM19 RND3 VBN VBC VDD VSS bcd_msb_cell
XC4 S4 TM20 TM21 TM22 TM23 TM24 RND4 VBN VBC VDD VSS bcd_msb_cell
XC5 S5 TM25 TM26 TM27 TM28 TM29 RND5 VBN VBC VDD VSS bcd_msb_cell
XC6 S6 TM30 TM31 TM32 TM33 TM34 RND6 VBN VBC VDD VSS bcd_msb_cell
XC7 S7 TM35 TM36 TM37 TM38 TM39 RND7 VBN VBC VDD VSS bcd_msb_cell
XC8 S8 TM40 TM41 TM42 TM43 TM44 RND8 VBN VBC VDD VSS bcd_msb_cell
XC9 S9 TM45 TM46 TM47 TM48 TM49 RND9 VBN VBC VDD VSS bcd_msb_cell
XC10 S10 TM50 TM51 TM52 TM53 TM54 RND10 VBN VBC VDD VSS bcd_msb_cell
XC11 S11 TM55 TM56 TM57 TM58 TM59 RND11 VBN VBC VDD VSS bcd_msb_cell
XC12 S12 TM60 TM61 TM62 TM63 TM64 RND12 VBN VBC VDD VSS bcd_msb_cell
XC13 S13 TM65 TM66 TM67 TM68 TM69 RND13 VBN VBC VDD VSS bcd_msb_cell
XC14 S14 TM70 TM71 TM72 TM73 TM74 RND14 VBN VBC VDD VSS bcd_msb_cell
XC15 S15 TR0 TR1 TR2 TR3 TR4 TR5 TR6 RND15 VBN VBC VDD VSS bcd_ref_cell
* edge dummies: 36 units around the 16 cells, gate, drain and source at VSS
XDUM VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=36 m=36 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bcd_msb_array

* one MSB cell: 59 LSB in four segments (15, 15, 15, 14 units; common centroid
* when drawn), each source under its own cascode, and its 5-bit trim
.subckt bcd_msb_cell S TB0 TB1 TB2 TB3 TB4 RND VBN VBC VDD VSS
XA0 x0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK0 S VBC x0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1 x1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1 S VBC x1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 x2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 S VBC x2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3 x3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=14 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3 S VBC x3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=14 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT S TB0 TB1 TB2 TB3 TB4 RND VBN VBC VDD VSS bcd_trim5
.ends bcd_msb_cell

* the reference cell: 44 LSB in four segments of 11 units, and its 7-bit trim
.subckt bcd_ref_cell S TB0 TB1 TB2 TB3 TB4 TB5 TB6 RND VBN VBC VDD VSS
XA0 x0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK0 S VBC x0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1 x1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1 S VBC x1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 x2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 S VBC x2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3 x3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3 S VBC x3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT S TB0 TB1 TB2 TB3 TB4 TB5 TB6 RND VBN VBC VDD VSS bcd_trim7
.ends bcd_ref_cell
