* bcd_load: 200 ohm to VDD on each output, res_high_po (specification, The
* brief). Each side is two 400 ohm resistors in parallel, w=5.73 l=5.77 each:
* 2 mA full scale gives 0.17 mA per um of width. 400 ohm = head (345.8 ohm-um
* over the 5.73 um width, 58.6 ohm) + body 325 ohm/sq x (5.77 + 0.247)/5.73.
* Corners move it 166 to 237 ohm (blucaldac architecture, Budgets: resistance).
.subckt bcd_load OUTP OUTN VDD VSS
XRP1 VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=5.77
XRP2 VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=5.77
XRN1 VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=5.77
XRN2 VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=5.77
.ends bcd_load
