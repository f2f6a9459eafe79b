* ------------------------------------------------------------------------------
* bcd_load.spice: 200 ohm res_high_po load per output
* ------------------------------------------------------------------------------
* Each side is two 400 ohm resistors in parallel, w=5.73 l=5.77: 2 mA full
* scale is 0.17 mA per um of width. 400 ohm = head (345.8 ohm-um over 5.73 um,
* 58.6 ohm) + body 325 ohm/sq x (5.77 + 0.247) / 5.73. Corners move it from
* 166 to 237 ohm (datasheet section 3).
.subckt bcd_load OUTP OUTN VDD VSS
XRP1 VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=5.77
XRP2 VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=5.77
XRN1 VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=5.77
XRN2 VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=5.77
.ends bcd_load
