* bcd_comparator: calibration comparator of blucaldac.
* StrongARM latch with an NMOS input pair (the inputs sit 25 mV to 0.5 V below
* VDD), followed by a NAND SR latch that holds Q.
*   Q = 1 when V(INP) > V(INN)   (interfaces.md; INP = OUTP, INN = OUTN).
*   CLKC is inverted inside: the StrongARM evaluates while CLKC is low and
*   resets while CLKC is high (DR5); Q is valid from the falling edge and held
*   by the SR latch through the next rising edge, where the logic samples it.
*   CAL = 0 gates the internal clock off: the StrongARM stays in reset, no
*   node of it moves, Q is static and nothing kicks OUTP/OUTN (DR11).
* Devices: sky130_fd_pr__nfet_01v8 / pfet_01v8, dimensions in um (the kit's
* scale). Junctions: xschem sky130 convention, finger width wf = w/nf,
*   ad = ceil(nf/2)*wf*0.29, as = (floor(nf/2)+1)*wf*0.29,
*   pd = 2*ceil(nf/2)*(wf+0.29), ps = 2*(floor(nf/2)+1)*(wf+0.29).
* Offset (Pelgrom, kit models_global.spice: sw_mm_vth0 nfet_01v8 = 3.356 mV um
* per device, times the kit's geometry factor 1.09 at w = 40, l = 0.5): input
* pair sigma = sqrt(2) * 3.356 * 1.09 / sqrt(40 * 0.5) = 1.16 mV; the latch
* devices add through the pre-amplification gain (see the design notes).
.subckt bcd_comparator INP INN CLKC CAL Q VDD VSS

* ---- clock gating: CKI = not(CLKC) and CAL (high = evaluate) ----
XMCA1 CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CAL inverter, minimum-ish: static input
XMCA2 CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR(CLKC, CALB): series PMOS twice the width of a single inverter PMOS
XMNO1 CKE CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down, CLKC high forces reset
XMNO2 CKE CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down, CAL = 0 forces reset
XMNO3 NOM CALB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 2x for the stack
XMNO4 CKE CLKC NOM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CLKC next to the output: fast falling-edge response
* two-inverter buffer to the tail and the four reset devices (about 25 fF)
XMB1 CKEB CKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first buffer, fan-out about 3
XMB2 CKEB CKE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 CKI CKEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives tail + resets, fan-out about 3
XMB4 CKI CKEB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- StrongARM ----
XMT SRC CKI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, l = 0.5 limits the current so the pair runs near moderate inversion (gain before latching)
XM1 DP INP SRC VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ input pair: w*l = 20 um2 for offset sigma 1.16 mV; gate about 0.11 pF
XM2 DN INN SRC VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to XM1 (common centroid when drawn)
XM3 OP ON DP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch NMOS: w*l = 1.2, its offset divided by the pre-amp gain
XM4 ON OP DN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch PMOS: acts last, after most of the gain
XM6 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 OP CKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset of the outputs: 50 ns of reset, small is enough
XM8 ON CKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 DP CKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset of the integration nodes: no memory between decisions
XM10 DN CKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output buffers: OP/ON each drive one equal inverter, so the StrongARM
* outputs see the same load whatever state the SR latch holds (a latch gate on
* OP/ON directly loads them by its state and gave a 1 mV hysteresis) ----
XMI1 XP OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: light load on OP
XMI2 XP OP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 XN ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same on ON
XMI4 XN ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- SR latch, NOR pair: XP (INP > INN) sets Q1, XN resets it; both low in
* reset: hold ----
XMS1 QN XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ set: XP high pulls QN low
XMS2 QN Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3 SA XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2-stack pull-up, 2x width
XMS4 QN Q1 SA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 Q1 XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset: XN high pulls Q1 low
XMS6 Q1 QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS7 SB XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8 Q1 QN SB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter Q = not(QN) = Q1, and a matching dummy on Q1 so both latch
* nodes carry the same load
XMQ1 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input (CMP) and wiring
XMQ2 Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ3 QD Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load, output QD unused
XMQ4 QD Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bcd_comparator
