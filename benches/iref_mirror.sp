* ------------------------------------------------------------------------------
* iref_mirror.sp: IREF from a PMOS mirror, the current it delivers
* ------------------------------------------------------------------------------
* The bias and the two source arrays as in the bias loop bench, the IREF pin
* fed by a 1:1 kit PMOS mirror from VDD whose diode takes an ideal 31.25 uA:
* what a plain reference source delivers at the pin's voltage.
.include $ROOT/cells/bcd_bias.spice
.include $ROOT/cells/bcd_msb_array.spice
.include $ROOT/cells/bcd_lsb_array.spice
VSUP VDDA 0 {vdd}
VSS VSS 0 0
* mirror: diode and output device alike (w = 40, l = 1)
IDIO PG 0 31.25u
XMD PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1
XMO PD PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1
VMEAS PD IREF 0
XB IREF IREF VBN VBC VDDA VSS bcd_bias
VS S 0 {vdd - 0.9}
VHI HI 0 {vdd}
XMSB S S S S S S S S S S S S S S S S VBN VBC VDDA VSS
+ 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI
+ 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI
+ 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI
+ 0 0 0 0 0 0 HI
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bcd_msb_array
XLSB S S S S S S S VBN VBC VSS bcd_lsb_array
.control
set num_threads=1
op
let i_mirror = i(vmeas)
let i_mirror_ua = 1e6 * i_mirror
let mirror_err_pct = 100 * abs(i_mirror / 31.25e-6 - 1)
let pin_below_vdd_v = v(vdda) - v(iref)
let diode_vsg_v = v(vdda) - v(pg)
echo "mirror_i_ua = $&i_mirror_ua"
echo "pin_below_vdd_v = $&pin_below_vdd_v"
echo "mirror_diode_vsg_v = $&diode_vsg_v"
echo "mirror_err_pct = $&mirror_err_pct"
.endc
.end
