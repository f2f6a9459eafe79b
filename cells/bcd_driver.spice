* ------------------------------------------------------------------------------
* bcd_driver.spice: latch, switch driver and switch pair of a cell
* ------------------------------------------------------------------------------
* Truth table (datasheet section 4.4): EN = 0 parks the cell, both switch
* gates low and its current dumped to VDD; EN = 1 steers S to OUTP when the
* latched (D or CAL) = 1, else to OUTN. The latch is transparent while CK is
* high.
* Hazard: an .op with CK low finds the jam latch at its metastable point
* (M = MB); start transients with CK high.
* Why a dump and not a stopped current: a stopped cell's source drops into
* triode and its gate charge changes by about a third of Cox*W*L*Vov; with
* stopped cells VBN rose 37 mV in calibration (first static run, tt). A
* dumped cell stays in saturation, so enables move no bias charge.
* Switch-gate driver: GP = EN and (MB or not GN), GN = EN and (M or not GP).
* A gate rises as soon as it is commanded but falls only after the other gate
* is high, so the crossing sits above mid-supply and both switches are never
* off together.
* wsw: switch width in um at l = 0.15; 16 for a 125 uA cell, the same current
* density below, 0.42 at least. The switch source at 125 uA with the drain at
* VDD - 0.47 V sits at 0.78 V at ss_cold with wsw = 16 (first-cut .op of one
* switch, schematic); 32 gives only 0.81 V.
* Junctions: wf = w/nf, ad = ceil(nf/2)*wf*0.29, as = (floor(nf/2)+1)*wf*0.29,
* pd = 2*ceil(nf/2)*(wf+0.29), ps = 2*(floor(nf/2)+1)*(wf+0.29).
.subckt bcd_driver D CAL EN CK S OUTP OUTN VDD VSS wsw=4

* ---- input select: DINB = not(D or CAL), DIN = D or CAL (settle long
* before CK rises: their skew does not reach the outputs) ----
XMI1 DINB D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down; drives a pass gate into the jam latch
XMI2 DINB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 NI1 CAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, wide enough to overwrite the keeper
XMI4 DINB D NI1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5 DIN DINB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true data for the other latch side
XMI6 DIN DINB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- local CK inverter for the pass-gate PMOS ----
XMC1 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: the CK tree sees 23 of these
XMC2 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- jam latch: pass gates (on while CK high) into keepers M <-> MB.
* M = DINB and MB = DIN; they feed the OAI gates directly (MB commands GP,
* M commands GN): one stage from CK to each, equal for both sides ----
XMT1 DINB CK M VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, on at once with CK: sets the launch delay
XMT2 DINB CKB M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ completes the high level one inverter later
XMT3 DIN CK MB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMT1 for the complement
XMT4 DIN CKB MB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1 M MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: weak (l = 0.5) so the pass gates win
XMK2 M MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- OAI21, P side: HP = not(EN and (MB or HN)) ----
XMAP1 HP MB NAP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down: fast HP fall = fast GP rise
XMAP2 HP HN NAP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds GP on while GN is still off
XMAP3 NAP EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enable, in series: wider
XMAP4 PAP MB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2-stack pull-up, 4 um: HP rises in about 0.1 ns once HN falls (ss_hot)
XMAP5 HP HN PAP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ GP may fall only as GN rises (HN falling)
XMAP6 HP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park: EN = 0 holds HP high (static)
* ---- OAI21, N side: HN = not(EN and (M or HP)) ----
XMAN1 HN M NAN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the P side
XMAN2 HN HP NAN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN3 NAN EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMAN4 PAN M VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN5 HN HP PAN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN6 HN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- switch-gate inverters: strong PMOS (fast rise to VDD), weaker NMOS
* (slower fall), sized for the wsw = 16 MSB switch (about 30 fF of gate) ----
XMGP1 GP HP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate fall: half the PMOS, keeps the crossing high
XMGP2 GP HP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate rise: about 0.1 ns into 30 fF at ss_hot
XMGN1 GN HN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGN2 GN HN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- dump: EN = 0 sends the cell's current to VDD; same width as the pair,
* so S sits where it does when steering ----
XMEI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static: minimum
XMEI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSD VDD ENB S VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ dump switch, on while parked

* ---- switch pair ----
XMSP OUTP GP S VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ l minimum: least gate charge; w sets Vgs, so the S node
XMSN OUTN GN S VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ matched to XMSP
.ends bcd_driver
