* ------------------------------------------------------------------------------
* bcd_comparator.spice: preamplifier, StrongARM and SR latch
* ------------------------------------------------------------------------------
* Q = 1 when V(INP) > V(INN). CLKC is inverted inside: the StrongARM
* evaluates while CLKC is low and STB is high, and Q holds through the next
* rising edge and through every cycle with STB low. STB = 0 keeps the
* StrongARM in reset; CAL = 0 keeps the preamplifier's bias off too: every
* node static, nothing kicks OUTP/OUTN in use (datasheet section 4.8).
* STB changes only while CLKC is high (the logic's flops, rising CLKC edge),
* so the gate never cuts an evaluation short.
* Why a preamplifier: the inputs sit 25 to 120 mV below VDD in calibration,
* where an NMOS StrongARM pair has a gain of about 1.5 before the latch and
* gave 3.1 mV offset sigma (first cut). The preamplifier's pair runs near weak
* inversion (gm/I about 20/V) into 13.6 kohm: gain 6.5 to 9 over corners.
* Bias: IB = (VDD - VGS(XMB0)) / RB, about 8.5 uA at tt; the tail mirrors it
* 7.2 times; loads and RB are the same poly, so the load drop tracks the
* resistor corner.
* Offset by Pelgrom (models_global.spice, sw_mm_vth0 nfet_01v8 = 3.356 mV um):
* pair w*l = 40 um2 gives 0.75 mV; loads 0.16 mV; the StrongARM over the
* preamplifier's gain 0.3 mV. Offset bench (benches/comparator_offset.sp,
* schematic, first cut): sigma 0.99 mV over tt seeds 1..40 (target 1.4 mV).
* Noise: .noise of the preamplifier (development deck, first cut) 75 uV rms at
* tt, 94 and 96 uV at ss_hot and ff_hot, over the 80 uV target; XMC1/XMC2 set
* its bandwidth to 23-34 MHz.
* Junctions: wf = w/nf, ad = ceil(nf/2)*wf*0.29, as = (floor(nf/2)+1)*wf*0.29,
* pd = 2*ceil(nf/2)*(wf+0.29), ps = 2*(floor(nf/2)+1)*(wf+0.29).
.subckt bcd_comparator INP INN CLKC CAL STB Q VDD VSS

* ---- preamplifier, on only while CAL = 1 (CALB low) ----
XMBS NBR CALB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias switch, closed while CAL = 1 (drops under 10 mV)
XRB NBR NB VSS sky130_fd_pr__res_high_po_0p35 l=115 $ 115 kohm: IB about 8.5 uA at tt; narrow, its matching does not matter
XMB0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias diode, l = 2 as the tail
XMBG NB CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds NB at VSS while CAL = 0: tail off, no floating gate
XMPT PS NB VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=2 nf=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ tail, 7.2 x the diode: about 60 uA at tt
XMP1 PN INP PS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ preamp pair: w*l = 40 um2 for 0.75 mV (Pelgrom); w/l = 40 near weak inversion for gain; common centroid when drawn
XMP2 PP INN PS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to XMP1
XMN1 PP INP PP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ neutralisation: off (gate 0.4 V above its source, body at VSS), its two overlaps equal XMP1's gate-drain overlap, cross-connected
XMN2 PN INN PN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ the same for XMP2
XMC1 VSS PN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 49 um2 gate, about 0.4 pF: bandwidth (noise) limit, and absorbs the latch's kick
XMC2 VSS PP VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to XMC1
XRL1 VDD PN VSS sky130_fd_pr__res_high_po_1p41 l=57.7 $ 13.6 kohm load; 1.41 um wide for 0.23 % matching
XRL2 VDD PP VSS sky130_fd_pr__res_high_po_1p41 l=57.7 $ matched to XRL1

* ---- clock gating: CKI = not(CLKC) and STB (high = evaluate) ----
XMCA1 CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CAL inverter, minimum-ish: static input
XMCA2 CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA1 STBB STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ STB inverter, as the CAL one: STB moves only while CLKC is high
XMSA2 STBB STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR(CLKC, STBB): series PMOS twice the width of a single inverter PMOS
XMNO1 CKE CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down, CLKC high forces reset
XMNO2 CKE STBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down, STB = 0 forces reset
XMNO3 NOM STBB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 2x for the stack
XMNO4 CKE CLKC NOM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CLKC next to the output: fast falling-edge response
* two-inverter buffer to the tail and the four reset devices (about 25 fF)
XMB1 CKEB CKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first buffer, fan-out about 3
XMB2 CKEB CKE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 CKI CKEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives tail + resets, fan-out about 3
XMB4 CKI CKEB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- StrongARM (inputs PP/PN from the preamp, common mode VDD - 0.3 to 0.4 V) ----
XMT SRC CKI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail: w = 2, l = 0.5: Q in 3.5 ns at ss_hot with the integration capacitors; weaker is slower than 5 ns
XM1 DP PP SRC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ latch input pair, driven by the preamp (PP rises with INP): its offset is divided by the preamp gain; small, so its kick on PP/PN is small
XM2 DN PN SRC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to XM1
XM3 OP ON DP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch NMOS: w*l = 2, its offset divided by both gains
XM4 ON OP DN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ latch PMOS: w*l = 3 (PMOS matching is 1.7x worse); acts last, after most of the gain
XM6 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7 OP CKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset of the outputs: 50 ns of reset, small is enough
XM8 ON CKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 DP CKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset of the integration nodes: no memory between decisions
XM10 DN CKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integration capacitors, NMOS gate on DP/DN (inverted while the node is
* above threshold, which is the integration phase; they fall away as the
* node drops, speeding the regeneration): more charge to integrate means
* more gain before the latch decides and less noise
XMCP VSS DP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2, about 66 fF
XMCN VSS DN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMCP

* ---- output buffers: OP/ON each drive one equal inverter, so the StrongARM
* outputs see the same load whatever state the SR latch holds (a latch gate on
* OP/ON directly loads them by its state: Q stuck at one value against
* +-0.39 mV, comparator bench at tt) ----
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
