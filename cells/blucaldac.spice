* ------------------------------------------------------------------------------
* blucaldac.spice: top level of the DAC
* ------------------------------------------------------------------------------
* Not a listed cell: the benches include it, the sign-off supplies the blocks.
* Cells 0..14 MSB (data T0..T14); 15 reference, D and CAL tied low, so it
* steers to OUTN whenever enabled; 16..21 binary 1..32 LSB (B0..B5); 22 dummy
* LSB, D tied low, to OUTP only while CAL = 1 (datasheet section 4).
* Switch widths wsw: 16 um for the 125 uA cells, then the same current density
* down the binary cells, and 0.42 um for the 1 LSB cell and the dummy.
* CWP/CWN: estimated output bus load (23 switch pairs), not drawn yet.
.subckt blucaldac T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2
+ B3 B4 B5 CLK CLKC IREF CAL STB EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10
+ EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 TM0 TM1 TM2 TM3 TM4
+ TM5 TM6 TM7 TM8 TM9 TM10 TM11 TM12 TM13 TM14 TM15 TM16 TM17 TM18 TM19 TM20
+ TM21 TM22 TM23 TM24 TM25 TM26 TM27 TM28 TM29 TM30 TM31 TM32 TM33 TM34 TM35
+ TM36 TM37 TM38 TM39 TM40 TM41 TM42 TM43 TM44 TM45 TM46 TM47 TM48 TM49 TM50
+ TM51 TM52 TM53 TM54 TM55 TM56 TM57 TM58 TM59 TM60 TM61 TM62 TM63 TM64 TM65
+ TM66 TM67 TM68 TM69 TM70 TM71 TM72 TM73 TM74 TR0 TR1 TR2 TR3 TR4 TR5 TR6
+ RND0 RND1 RND2 RND3 RND4 RND5 RND6 RND7 RND8 RND9 RND10 RND11 RND12 RND13
+ RND14 RND15 CMP OUTP OUTN VDD VSS
XBIAS IREF IREF VBN VBC VDD VSS bcd_bias
XMSB S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 VBN VBC VDD VSS TM0
+ TM1 TM2 TM3 TM4 TM5 TM6 TM7 TM8 TM9 TM10 TM11 TM12 TM13 TM14 TM15 TM16 TM17
+ TM18 TM19 TM20 TM21 TM22 TM23 TM24 TM25 TM26 TM27 TM28 TM29 TM30 TM31 TM32
+ TM33 TM34 TM35 TM36 TM37 TM38 TM39 TM40 TM41 TM42 TM43 TM44 TM45 TM46 TM47
+ TM48 TM49 TM50 TM51 TM52 TM53 TM54 TM55 TM56 TM57 TM58 TM59 TM60 TM61 TM62
+ TM63 TM64 TM65 TM66 TM67 TM68 TM69 TM70 TM71 TM72 TM73 TM74 TR0 TR1 TR2 TR3
+ TR4 TR5 TR6 RND0 RND1 RND2 RND3 RND4 RND5 RND6 RND7 RND8 RND9 RND10 RND11
+ RND12 RND13 RND14 RND15 bcd_msb_array
XLSB S16 S17 S18 S19 S20 S21 S22 VBN VBC VSS bcd_lsb_array
XCLK CLK CAL CK VDD VSS bcd_clkbuf
* drivers: D CAL EN CK S OUTP OUTN VDD VSS
XD0 T0 CAL EN0 CK S0 OUTP OUTN VDD VSS bcd_driver wsw=16
XD1 T1 CAL EN1 CK S1 OUTP OUTN VDD VSS bcd_driver wsw=16
XD2 T2 CAL EN2 CK S2 OUTP OUTN VDD VSS bcd_driver wsw=16
XD3 T3 CAL EN3 CK S3 OUTP OUTN VDD VSS bcd_driver wsw=16
XD4 T4 CAL EN4 CK S4 OUTP OUTN VDD VSS bcd_driver wsw=16
XD5 T5 CAL EN5 CK S5 OUTP OUTN VDD VSS bcd_driver wsw=16
XD6 T6 CAL EN6 CK S6 OUTP OUTN VDD VSS bcd_driver wsw=16
XD7 T7 CAL EN7 CK S7 OUTP OUTN VDD VSS bcd_driver wsw=16
XD8 T8 CAL EN8 CK S8 OUTP OUTN VDD VSS bcd_driver wsw=16
XD9 T9 CAL EN9 CK S9 OUTP OUTN VDD VSS bcd_driver wsw=16
XD10 T10 CAL EN10 CK S10 OUTP OUTN VDD VSS bcd_driver wsw=16
XD11 T11 CAL EN11 CK S11 OUTP OUTN VDD VSS bcd_driver wsw=16
XD12 T12 CAL EN12 CK S12 OUTP OUTN VDD VSS bcd_driver wsw=16
XD13 T13 CAL EN13 CK S13 OUTP OUTN VDD VSS bcd_driver wsw=16
XD14 T14 CAL EN14 CK S14 OUTP OUTN VDD VSS bcd_driver wsw=16
XD15 VSS VSS EN15 CK S15 OUTP OUTN VDD VSS bcd_driver wsw=16
XD16 B0 CAL EN16 CK S16 OUTP OUTN VDD VSS bcd_driver wsw=0.42
XD17 B1 CAL EN17 CK S17 OUTP OUTN VDD VSS bcd_driver wsw=0.5
XD18 B2 CAL EN18 CK S18 OUTP OUTN VDD VSS bcd_driver wsw=1
XD19 B3 CAL EN19 CK S19 OUTP OUTN VDD VSS bcd_driver wsw=2
XD20 B4 CAL EN20 CK S20 OUTP OUTN VDD VSS bcd_driver wsw=4
XD21 B5 CAL EN21 CK S21 OUTP OUTN VDD VSS bcd_driver wsw=8
XD22 VSS CAL EN22 CK S22 OUTP OUTN VDD VSS bcd_driver wsw=0.42
XLOAD OUTP OUTN VDD VSS bcd_load
XCMP OUTP OUTN CLKC CAL STB CMP VDD VSS bcd_comparator
* estimated wire loads (go when the layout comes)
CWP OUTP VSS 60f
CWN OUTN VSS 60f
.ends blucaldac
