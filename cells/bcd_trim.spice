* bcd_trim: the trim current sources beside an MSB cell (bcd_trim5, 5 bits)
* and beside the reference cell (bcd_trim7, 7 bits), each with its rounding
* unit (blucaldac architecture, Blocks: bcd_trim).
*
* Trim unit: two devices w=1.4 l=8 in series at the array's VBN, 0.325 LSB at
* tt (budget 0.3125 LSB; architecture, Budgets: trim unit). Why a series pair
* and not one narrow device: the trim's mid code (5 LSB of every MSB cell) must
* follow the LSB unit over temperature, because codes found at power-up are
* used at any temperature (second plan review, case 1). One w=0.71 l=8 device
* moved 15 units by 0.35 LSB between -40 and 125 C against the LSB unit; the
* w=1.4 pair moves them by 0.02 LSB (tt, stack bench of the first cut,
* schematic). Over process corners the unit spans 0.317 to 0.338 LSB, which
* only moves the trim step; calibration runs at the corner of use.
* Bit b is 2^b units as devices of multiplicity 2^b (mult = m, the kit's
* convention, so the bit's mismatch is that of 2^b units); a unit's own
* mismatch (two 11 um2 devices) is below 1 % of 0.325 LSB, so the trim DAC's
* DNL stays far inside its 0.05 LSB budget.
* Rounding unit (RND): four such devices in series, 0.156 LSB (0.48 of a trim
* unit): switched on after the search it turns the SAR's truncation into
* rounding (DR1).
* Each bit has a cascode at VBC (w=1.4 l=0.5 per unit), as the main segments
* do: without it the S node's switching glitches reached VBN through the
* trim devices' drain overlap (the static run before it saw VBN 0.05 mV up 200 ns
* after a code step, 0.3 LSB at code 512, against the bench's 0.02 LSB
* check). Each bit steers through one NMOS switch (gate at VDD when on) into
* S, the cell's cascode drain; while the bit is off a PMOS switch on the same gate
* sends its current to VDD, so the unit never leaves saturation: a stopped
* unit's gate charge would kick VBN on every SAR trial (see bcd_driver's
* dump).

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
* bit switches to S (NMOS, minimum up to 16 units, 10 uA; wider above, so
* the drop stays under 10 mV) and to VDD while off (PMOS, minimum)
XS0 S TB0 a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0 a0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1 S TB1 a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 a1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 S TB2 a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 a2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 S TB3 a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 a3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 S TB4 a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 a4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSR S RND aR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR aR RND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bcd_trim5

.subckt bcd_trim7 S TB0 TB1 TB2 TB3 TB4 TB5 TB6 RND VBN VBC VDD VSS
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
* bit 5: 32 units, 10 LSB nominal
XU5a n5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=32 m=32 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU5b c5 VBN n5 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=32 m=32 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK5 a5 VBC c5 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=32 m=32 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit 6: 64 units, 20 LSB nominal
XU6a n6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=64 m=64 ad=0.41 as=0.41 pd=3.38 ps=3.38
XU6b c6 VBN n6 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 mult=64 m=64 ad=0.41 as=0.41 pd=3.38 ps=3.38
XK6 a6 VBC c6 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 mult=64 m=64 ad=0.41 as=0.41 pd=3.38 ps=3.38
* rounding unit: four devices in series
XUR1 r1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR2 r2 VBN r1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR3 r3 VBN r2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XUR4 cR VBN r3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
XKR aR VBC cR VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.41 as=0.41 pd=3.38 ps=3.38
* bit switches to S (NMOS, minimum up to 16 units, 10 uA; wider above, so
* the drop stays under 10 mV) and to VDD while off (PMOS, minimum)
XS0 S TB0 a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0 a0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1 S TB1 a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 a1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 S TB2 a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 a2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 S TB3 a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 a3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 S TB4 a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 a4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS5 S TB5 a5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP5 a5 TB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6 S TB6 a6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP6 a6 TB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSR S RND aR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR aR RND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bcd_trim7
