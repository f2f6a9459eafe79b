* ------------------------------------------------------------------------------
* bcd_msb_array_caps.sp: node capacitances of the drawn array
* ------------------------------------------------------------------------------
* S0..S15 held at 0.9 V (the switches' common source in use), trims at mid
* code (TB4 and TR6 on), rounding units off. VBN from 16 diode-connected units
* at IREF (31.25 uA); VBC 0.5 V above a cascode unit at its density. Each node
* gets 1 V of AC at 10 MHz in turn; C = -Im(I) / (2 pi f).
* The supply node is vd: ngspice's parameter pass rewrites a node named like
* the parameter vdd on a long instance line.
VDD vd 0 {vdd}
* bias replicas
IRN vd vbnr 31.25u
XRN vbnr vbnr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
IRC vd vbcr 1.953u
XRC vbcr vbcr q 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
VQ q 0 0.5
EBN vbnx 0 vbnr 0 1
VBN vbn vbnx DC 0 AC 0
EBC vbcx 0 vbcr 0 1
VBC vbc vbcx DC 0 AC 0
* S nodes
VS0 s0 0 DC 0.9 AC 0
VS1 s1 0 DC 0.9 AC 0
VS2 s2 0 DC 0.9 AC 0
VS3 s3 0 DC 0.9 AC 0
VS4 s4 0 DC 0.9 AC 0
VS5 s5 0 DC 0.9 AC 0
VS6 s6 0 DC 0.9 AC 0
VS7 s7 0 DC 0.9 AC 0
VS8 s8 0 DC 0.9 AC 0
VS9 s9 0 DC 0.9 AC 0
VS10 s10 0 DC 0.9 AC 0
VS11 s11 0 DC 0.9 AC 0
VS12 s12 0 DC 0.9 AC 0
VS13 s13 0 DC 0.9 AC 0
VS14 s14 0 DC 0.9 AC 0
VS15 s15 0 DC 0.9 AC 0
XA s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vbn vbc vd 0
+ 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd
+ 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd
+ 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd 0 0 0 0 vd
+ 0 0 0 0 0 0 vd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bcd_msb_array
.control
set num_threads=1
* each analysis opens a new plot: results are kept in variables
alter @vbn[acmag] = 1
ac lin 1 10meg 10meg
let c = -imag(i(vbn))/(2*pi*10e6)*1e12
set cbn = "$&c"
alter @vbn[acmag] = 0
alter @vbc[acmag] = 1
ac lin 1 10meg 10meg
let c = -imag(i(vbc))/(2*pi*10e6)*1e12
set cbc = "$&c"
alter @vbc[acmag] = 0
set cmax = 0
set cmin = 1e6
* the MSB cells, which switch in use; S15 (the reference, parked in use) apart
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vs$k acmag = 1
  ac lin 1 10meg 10meg
  let c = -imag(i(vs$k))/(2*pi*10e6)*1e15
  if c > $cmax
    set cmax = "$&c"
  end
  if c < $cmin
    set cmin = "$&c"
  end
  alter vs$k acmag = 0
end
alter vs15 acmag = 1
ac lin 1 10meg 10meg
let c = -imag(i(vs15))/(2*pi*10e6)*1e15
set c15 = "$&c"
alter vs15 acmag = 0
echo s_cap_max_ff = $cmax
echo s15_cap_ff = $c15
echo s_cap_min_ff = $cmin
echo vbn_cap_pf = $cbn
echo vbc_cap_pf = $cbc
op
echo vbn_v = $&v(vbn)
echo vbc_v = $&v(vbc)
.endc
.end
