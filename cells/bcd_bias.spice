* ----------------------------------------------------------------------------
* bcd_bias.spice: cascode bias of the source arrays
* ----------------------------------------------------------------------------
* FG is the follower's gate: the top level ties it to IREF; the loop bench
* opens it there to measure the loop gain.
.subckt bcd_bias IREF FG VBN VBC VDD VSS

* ---- VBN loop: replica, follower, sink ----
* IREF integrates the replica's error on XCD; the follower drives the array's
* 175 pF of gates from a low impedance, so a kick on VBN decays in about 0.1 us.
* replica: 16 separate unit devices, so their mismatch averages as in the
* array (mirror ratio sigma about 0.2 %, gain error row)
XR0  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR8  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR9  xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR10 xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR11 xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR12 xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR13 xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR14 xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR15 xr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR IREF VBC xr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 array cascodes: xr sits at the array's drain voltage
XF VDD FG VBN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ follower: low Vt, weak inversion, so IREF sits at least 0.12 V below VDD (ss_cold); its gm (4 mS) holds VBN
XS VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=64 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink: 64 units (125 uA), its gm adds to the follower's
XRZ IREF z VSS sky130_fd_pr__res_high_po_0p35 l=1.6 $ 1.6 kohm: a zero near the crossover; small, so the loop gain above it stays under 0 dB
XCD VSS z VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 mult=64 m=64 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 52 pF: dominant pole at IREF, crossover 0.4 to 0.7 MHz

* ---- VBC: Ib into a cascode-density diode on RB ----
XNB p VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units: 31 uA
XP1 p p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 VBC p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ib = 4 x 31 uA: 1/gm of XD stays small
XD VBC VBC q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=64 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 64 cascode units at their density and source voltage: x = q
XRB q VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.4 $ Ib x RB = 0.5 V at tt; RB rises with temperature as Vdsat does
XDC VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 mult=24 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 pF: holds VBC against the cascodes' switching charge
.ends bcd_bias
