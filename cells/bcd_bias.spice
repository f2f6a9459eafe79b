* bcd_bias: cascode bias of the current-source arrays from the bench reference
* current IREF (31.25 uA = 16 LSB).
*
* The reference branch is a replica of 16 LSB units: 16 source devices of the
* array's unit size (w=2 l=8) under 16 units of the array's cascode, with the
* source gates taken from the cascode's drain (wide-swing cascode mirror).
* The replica's source devices therefore sit at the same drain voltage as the
* array's, so the array copies IREF/16 per unit without channel-length error
* (gain error row). VBC = Vgs(cascode replica) + Ib * RB puts the sources'
* drains about 0.3 V up, 100 mV or more above their saturation voltage
* (blucaldac architecture, Budgets: headroom).
* VBN leaves through RF into the array's gates (some 150 pF), a low-pass for
* the reference's noise; the array's gates are the decoupling. VBN is meant to
* be referred by a Kelvin line to the array's ground centroid when drawn (DR9).
* No start-up circuit is needed: IREF itself pulls VBN up, which starts the
* VBC branch (Ib is mirrored from VBN).
.subckt bcd_bias IREF VBN VBC VDD VSS
* reference sources: 16 separate unit devices, so their mismatch averages as
* in the array (sigma of the mirror ratio about 0.2 %, gain error row)
XR0  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR8  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR9  xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR10 xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR11 xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR12 xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR13 xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR14 xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR15 xr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode replica: 16 array cascode units (w=2 l=0.5 each), same density
XCR IREF VBC xr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN filter: 10 kohm into the array gates, tau about 1.5 us with 150 pF;
* plus 2 pF of MOS decoupling at the reference node
XRF IREF VBN VSS sky130_fd_pr__res_high_po_0p35 l=10
XDN VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* VBC branch: Ib = 4 LSB (7.8 uA), mirrored from VBN by 4 units, turned up by a
* PMOS mirror (l=2 for output resistance, w for |Vov| about 0.2 V)
XNB p VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 p p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 VBC p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RB: res_high_po 0.35 x 40 um, about 37 kohm: Ib * RB = 0.29 V. With XD at
* the cascodes' own density, VBC - Vgs(cascode) puts the array sources' drains
* at 0.33 V (tt), 0.32 V (ss_cold), 0.33 V (ff_hot), against a Vdsat of about
* 0.15 V (bias bench of the first cut, schematic)
XRB VBC q VSS sky130_fd_pr__res_high_po_0p35 l=40
* XD: 4 cascode units at the cascodes' density (1 LSB each): its Vgs tracks
* the array cascodes' over corners, so VBC - Vgs(cascode) is about Ib * RB
XD q q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bcd_bias
