* ------------------------------------------------------------------------------
* bcd_trim.spice: 5-bit and 7-bit trim DACs with rounding units
* ------------------------------------------------------------------------------
* 5-bit unit: two w=1.4 l=8 devices in series at VBN, 0.3125 LSB nominal.
* A series pair, not one narrow device, so that the trim's mid code (5 LSB of
* every MSB cell) follows the LSB unit over temperature: one w=0.71 l=8
* device moved 15 units by 0.35 LSB from -40 to 125 C against the LSB unit,
* the pair 0.02 LSB (first-cut stack bench, tt, schematic).
* Bit b is 2^b units as devices of multiplicity 2^b (the kit scales a
* device's mismatch by its multiplicity).
* Rounding unit: four such devices in series, half a unit, on through the
* search, which then ends one code up: the successive approximation rounds
* onto the trim codes (datasheet section 5).
* Every bit and the rounding unit have a cascode at VBC: without it the S
* node's switching reached VBN through the trim devices' drain overlap.
* Each bit steers through an NMOS switch into S; while it is off a PMOS on
* the same gate sends its current to VDD, so the unit never leaves saturation.
* The PMOS is l=0.5, its width following the bit's current: at l=0.15 its off
* leakage, one device a bit whatever the bit's weight, put 0.018 LSB (ff_hot)
* and 0.034 LSB (fs, 1.71 V, 125 C) on the 7-bit major carry without any
* mismatch (trim Monte Carlo bench, no mismatch, schematic).

.subckt bcd_trim5 S TB0 TB1 TB2 TB3 TB4 RND VBN VBC VDD VSS
* bit 0: 1 unit, 0.3125 LSB nominal
XU0a n0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU0b c0 VBN n0 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK0 a0 VBC c0 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 1: 2 units, 0.625 LSB nominal
XU1a n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=2 m=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU1b c1 VBN n1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=2 m=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK1 a1 VBC c1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=2 m=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 2: 4 units, 1.25 LSB nominal
XU2a n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=4 m=4 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU2b c2 VBN n2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=4 m=4 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK2 a2 VBC c2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=4 m=4 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 3: 8 units, 2.5 LSB nominal
XU3a n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=8 m=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU3b c3 VBN n3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=8 m=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK3 a3 VBC c3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=8 m=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 4: 16 units, 5 LSB nominal
XU4a n4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=16 m=16 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU4b c4 VBN n4 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=16 m=16 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK4 a4 VBC c4 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=16 m=16 ad=0.41 as=0.41 pd=3.38 ps=3.38
* rounding unit: four devices in series
XUR1 r1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR2 r2 VBN r1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR3 r3 VBN r2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR4 cR VBN r3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XKR aR VBC cR VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit switches to S (NMOS, minimum up to 16 units, 10 uA; wider above) and
* to VDD while off (PMOS l=0.5, widths for a drop under 0.15 V at ss_cold)
XS0 S TB0 a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0 a0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 S TB1 a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 a1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 S TB2 a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 a2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 S TB3 a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 a3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 S TB4 a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 a4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSR S RND aR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR aR RND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bcd_trim5

.subckt bcd_trim7 S TB0 TB1 TB2 TB3 TB4 TB5 TB6 RND VBN VBC VDD VSS
* unit: three stacks of six w=1.4 l=8 devices in parallel, the 5-bit unit's
* current on nine times its gate area, for the major carry 63 -> 64
* (datasheet section 4.2). Middle nodes are shared across a bit, so the
* drawn bit straps them.
* bit 0: 1 unit, 0.3125 LSB nominal
XU0a n0a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=3 m=3 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU0b n0b VBN n0a VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=3 m=3 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU0c n0c VBN n0b VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=3 m=3 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU0d n0d VBN n0c VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=3 m=3 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU0e n0e VBN n0d VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=3 m=3 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU0f c0 VBN n0e VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=3 m=3 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK0 a0 VBC c0 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=3 m=3 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 1: 2 units, 0.625 LSB nominal
XU1a n1a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=6 m=6 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU1b n1b VBN n1a VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=6 m=6 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU1c n1c VBN n1b VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=6 m=6 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU1d n1d VBN n1c VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=6 m=6 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU1e n1e VBN n1d VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=6 m=6 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU1f c1 VBN n1e VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=6 m=6 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK1 a1 VBC c1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=6 m=6 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 2: 4 units, 1.25 LSB nominal
XU2a n2a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=12 m=12 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU2b n2b VBN n2a VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=12 m=12 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU2c n2c VBN n2b VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=12 m=12 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU2d n2d VBN n2c VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=12 m=12 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU2e n2e VBN n2d VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=12 m=12 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU2f c2 VBN n2e VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=12 m=12 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK2 a2 VBC c2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=12 m=12 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 3: 8 units, 2.5 LSB nominal
XU3a n3a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=24 m=24 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU3b n3b VBN n3a VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=24 m=24 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU3c n3c VBN n3b VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=24 m=24 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU3d n3d VBN n3c VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=24 m=24 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU3e n3e VBN n3d VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=24 m=24 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU3f c3 VBN n3e VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=24 m=24 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK3 a3 VBC c3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=24 m=24 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 4: 16 units, 5 LSB nominal
XU4a n4a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=48 m=48 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU4b n4b VBN n4a VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=48 m=48 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU4c n4c VBN n4b VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=48 m=48 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU4d n4d VBN n4c VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=48 m=48 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU4e n4e VBN n4d VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=48 m=48 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU4f c4 VBN n4e VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=48 m=48 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK4 a4 VBC c4 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=48 m=48 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 5: 32 units, 10 LSB nominal
XU5a n5a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=96 m=96 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU5b n5b VBN n5a VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=96 m=96 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU5c n5c VBN n5b VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=96 m=96 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU5d n5d VBN n5c VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=96 m=96 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU5e n5e VBN n5d VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=96 m=96 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU5f c5 VBN n5e VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=96 m=96 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK5 a5 VBC c5 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=96 m=96 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 6: 64 units, 20 LSB nominal
XU6a n6a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=192 m=192 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU6b n6b VBN n6a VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=192 m=192 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU6c n6c VBN n6b VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=192 m=192 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU6d n6d VBN n6c VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=192 m=192 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU6e n6e VBN n6d VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=192 m=192 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU6f c6 VBN n6e VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=192 m=192 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK6 a6 VBC c6 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=192 m=192 ad=0.41 as=0.41 pd=3.38 ps=3.38
* rounding unit: four devices in series
XUR1 r1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR2 r2 VBN r1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR3 r3 VBN r2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR4 cR VBN r3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XKR aR VBC cR VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit switches to S (NMOS, minimum up to 16 units, 10 uA; wider above) and
* to VDD while off (PMOS l=0.5, widths for a drop under 0.15 V at ss_cold)
XS0 S TB0 a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0 a0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 S TB1 a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 a1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 S TB2 a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 a2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 S TB3 a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 a3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 S TB4 a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 a4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS5 S TB5 a5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP5 a5 TB5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS6 S TB6 a6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP6 a6 TB6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XSR S RND aR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR aR RND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bcd_trim7
