* ------------------------------------------------------------------------------
* bcd_clkbuf.spice: CK = CLK or CAL to the 23 drivers
* ------------------------------------------------------------------------------
* Load: 23 driver CK inputs of 6.0 fF each (charge-equivalent) plus wiring,
* about 0.16 pF; fan-out 3 to 4 a stage. The rising CLK edge launches the
* data: the NOR's parallel pull-down serves it.
* Junctions: wf = w/nf, ad = ceil(nf/2)*wf*0.29, as = (floor(nf/2)+1)*wf*0.29,
* pd = 2*ceil(nf/2)*(wf+0.29), ps = 2*(floor(nf/2)+1)*(wf+0.29).
.subckt bcd_clkbuf CLK CAL CK VDD VSS
XMN1 CKN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR pull-down on CLK: the launching edge, drives the 30 um inverter
XMN2 CKN CAL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ CAL = 1 forces CK high
XMN3 NB1 CAL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, 2-stack: about 2.7x the NMOS
XMN4 CKN CLK NB1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ CLK next to the output
XMB1 CK CKN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ output stage: 0.16 pF in about 0.1 ns
XMB2 CK CKN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ rising CK (launch): PMOS 2x
.ends bcd_clkbuf
