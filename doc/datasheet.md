# blucaldac datasheet

10-bit, 100 MS/s segmented current-steering DAC with power-up calibration of
its current cells, on SKY130 1.8 V devices. Transmit DAC of an industrial
ultrasonic flow meter.

Every figure in this datasheet names the run that made it and its source:
model, schematic or extracted layout. Figures still open are listed in the
sign-off's pending list (signoff/pending) with their reasons; section 7 says
which.

## 1. Description

blucaldac converts a 10-bit code, given as a 15-bit thermometer code of its
five MSBs (T[14:0]) and its six LSBs in binary (B[5:0]), into a differential
current of up to 1023 LSB = 1.998 mA, steered into two 200 ohm loads to VDD
inside the IP. One LSB is I_REF / 16 = 1.953 uA at the nominal reference
current I_REF = 31.25 uA.

At every power-up the calibration logic trims the reference cell against the
binary group, then each of the 15 MSB cells against the reference, by
successive approximation through one shared comparator. Comparator offset and
load mismatch enter every search alike and cancel, so each MSB cell matches
the binary group (section 5).

## 2. Pins

| pin | direction | function |
|---|---|---|
| T[14:0] | in | thermometer code of the five MSBs (cells 0..14) |
| B[5:0] | in | six LSBs, binary (cells 16..21) |
| CLK | in | DAC clock, 100 MHz; the cells switch on its rising edge |
| CLKC | in | calibration clock, 10 MHz |
| RST_N | in | calibration reset, active low; its release starts calibration and must be synchronous to CLKC, with setup time to a rising edge (section 8) |
| NAVG | in | comparisons a trim decision: 0 gives N = 1, 1 gives N = 16 |
| IREF | in | reference current, 31.25 uA into the pin |
| OUTP, OUTN | out | current outputs, each with 200 ohm to VDD inside the IP |
| DONE | out | calibration finished |
| ERR | out | a trim search ended at either end of its range |
| VDD, VSS | supply | 1.71 to 1.89 V |

The transistor-level top cell (cells/blucaldac.spice) also brings out the
logic's outputs CAL, STB, EN[22:0], TM[74:0] (TRIM_M), TR[6:0] (TRIM_R),
RND[15:0] and the comparator output CMP, which the logic (rtl/bcd_cal.sv)
drives and reads.

## 3. Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | -40 to 125 C |
| corners judged | tt (1.8 V, 27 C), ss_cold, ss_hot, ff_hot, ff_cold (signoff/blucaldac.limits.toml) |
| output load | 200 ohm to VDD inside the IP per side, plus 1 pF to ground per side (bench) |
| load resistance over corners | 166 ohm (ff, -40 C) to 237 ohm (ss, 125 C) |

## 4. Blocks

Cell index: 0..14 MSB cells (64 LSB each), 15 reference cell (64 LSB, always
to OUTN when enabled), 16..21 binary cells (1, 2, 4, 8, 16, 32 LSB), 22 dummy
LSB (1 LSB, to OUTP only while CAL = 1). One block a file in cells/.

### 4.1 MSB and reference array (bcd_msb_array)

Each cell is a cascoded NMOS source split into four segments, made of the LSB
unit device itself (w = 2, l = 8 um): the kit scales corner threshold shifts
by 1/W and 1/L, so one device for both keeps the MSB/LSB ratio over corners.
MSB cell: main 59 LSB (segments of 15, 15, 15 and 14 units) and a 5-bit trim;
reference: main 44 LSB (four segments of 11) and a 7-bit trim. Each segment
has its own cascode (w = 2, l = 0.5 per unit). Drawn in common centroid with
dummy units around it (section 9).

### 4.2 Trim DACs and rounding units (bcd_trim)

Binary trim sources beside each cell, 0.3125 LSB nominal a unit, each bit
through an NMOS switch into the cell's node S; an off bit sends its current to
VDD through a PMOS, so the unit stays in saturation. The rounding unit (RND),
half a unit, is on through its trim's search and off after it, when the code
found steps up by one: the successive approximation rounds onto the trim
codes themselves, for which the cells are sized (section 5).

- 5-bit (MSB cells): unit = two w = 1.4, l = 8 devices in series; range 0 to
  9.7 LSB, code 16 gives 64 LSB in all.
- 7-bit (reference): unit = three stacks of six w = 1.4, l = 8 devices in
  parallel, the 5-bit unit's current on nine times its gate area, so that the
  major carry (code 63 to 64) meets the trim DNL target (section 6); range 0
  to about 38 LSB, code 64 gives about 63 LSB in all.
- The PMOS that takes an off bit's current is l = 0.5, its width following
  the bit's current: its off leakage, one device a bit whatever the bit's
  weight, would otherwise show at the major carry at hot corners.

Series pairs, not one narrow device: the trim's mid code is about 5 LSB of
every MSB cell and must follow the LSB unit over temperature, since codes
found at power-up are used at any temperature.

### 4.3 LSB array (bcd_lsb_array)

Binary cells 32..1 and the dummy, built of separate unit instances (w = 2,
l = 8) under cascodes, sized to meet DNL without calibration.

### 4.4 Latch-driver and switch pair (bcd_driver)

Per cell: input select (D or CAL), a static latch transparent while CK is
high, a cross-coupled driver whose switch gates cross above mid-supply so
that both switches are never off together, the NMOS switch pair, and a dump
switch that sends a parked cell's current (EN = 0) to VDD, so that enables
move no charge on the bias.

### 4.5 Clock buffer (bcd_clkbuf)

CK = CLK or CAL, buffered to the 23 drivers: CAL = 1 holds every latch
transparent, so calibration needs no CLK.

### 4.6 Bias (bcd_bias)

Cascode bias of both arrays from IREF.

- VBN: a replica of 16 unit sources under 16 array cascodes takes IREF; the
  replica's drain sits at the array's drain voltage, so the array copies
  IREF / 16 a unit. The IREF node integrates the replica's error on 52 pF
  (with a 1.6 kohm zero) and drives a low-threshold NMOS follower onto VBN,
  loaded by a sink of 64 units: the array's 175 pF of gates sit behind a low
  impedance, so a kick on VBN decays in about 0.1 us. Loop crossover 0.4 to
  0.7 MHz, phase margin over 90 degrees at every corner (bias loop bench).
- VBC: 125 uA into 64 cascode units at the cascodes' own density, stacked on a
  poly resistor: the unit sources' drains sit at I x R, 0.45 to 0.55 V, which
  rises with temperature as the sources' saturation voltage does; 20 pF of
  decoupling.
- IREF pin compliance: the pin sits at the follower's gate, 0.12 V (ss, 1.71 V,
  -40 C) to 0.6 V (ff, 125 C) below VDD; the source of IREF must work there.
- The bias has no start-up circuit: IREF itself charges the loop's node, which
  turns the follower on. No supply-ramp run of it exists yet (pending list,
  edge_reset_ramp).

### 4.7 Load (bcd_load)

200 ohm of res_high_po per side to VDD.

### 4.8 Comparator (bcd_comparator)

Static preamplifier ahead of a StrongARM latch and an SR latch. CLKC is
inverted inside and gated by the logic's strobe STB: the latch evaluates
while CLKC is low and STB is high, Q is valid from the falling edge and held
through the next rising edge, where the logic samples it, and through every
cycle with STB low. The preamplifier is on while CAL = 1, through the whole
calibration, so a strobe never meets a preamplifier that is still starting.
STB changes only on the rising CLKC edge, while the latch is in reset. With
CAL = 0 (and so STB = 0) the comparator is off and static, so it adds no
spur in use. The comparator bench (section 10) turns the input against the
held Q for two cycles with STB low and CAL = 1: Q, the StrongARM and the SR
latch stay within 0.13 mV (tt, schematic; row cmp_static_stb0).

### 4.9 Calibration logic (rtl/bcd_cal.sv)

Synthesisable SystemVerilog, on CLKC; in the transistor benches it runs
inside the ngspice transient through d_cosim (Verilator). Besides the
sequence of section 5 it drives STB, high in each cycle whose comparison it
uses (every comparison of every search, at N = 1 and at N = 16) and low in
the waits and while CAL = 0; its own bench checks STB against that schedule
and counts 82 strobes at N = 1 and 1,312 at N = 16.

## 5. Calibration sequence

The logic changes its outputs on the rising CLKC edge; the comparator decides
in the low phase before it, only in cycles whose decision the logic uses (STB
high, section 4.8). One comparison a cycle in the searches; none in the waits
of steps 2, 4 and 5.

1. Reset (RST_N low): CAL = 1, every cell parked, trims at mid code, RND = 0,
   DONE = 0, ERR = 0. Reset may come at any time.
2. At release: cells 15..22 enabled (reference to OUTN, binary group and dummy
   to OUTP) and RND[15] = 1, then 16 cycles for the bias to settle; from
   IREF = 0 they are too few (section 8).
3. Reference search: 7 bits on TRIM_R, MSB first, each a majority of N
   comparisons (a tie of 8 in 16 counts as CMP = 0); then TRIM_R = the code
   found + 1 (held at 127) and RND[15] = 0.
4. For each MSB cell k = 0..14: binary group and dummy parked, cell k to
   OUTP with RND[k] = 1, 2 cycles to settle, 5 bits on its trim, then
   TRIM_M = the code found + 1 (held at 31) and RND[k] = 0.
5. CAL = 0, normal enables (cells 0..14 and 16..21 on, 15 and 22 parked),
   16 cycles, then DONE = 1; ERR = 1 if any search ended at code 0 or at
   full scale.

Cycles at N = 1: 16 + 7 + 15 x (2 + 5) + 16 = 144 (14.4 us); at N = 16:
1374 (137.4 us).

Why offset and loads cancel: with x the comparator offset as a current, step
3 sets REF = BIN - x + r1 and step 4 sets MSB_k = REF + x + r2k, so MSB_k =
BIN + r1 + r2k, where r1 and r2k are the rounded residues. r1 is common to all
15 cells: it shows as DNL at every MSB boundary and as 0.92 r1 of endpoint INL.

What calibration leaves. With its rounding unit on, each search keeps the
largest code c whose current plus half a step stays below its target, so
code c + 1, with the rounding unit off, is the trim code nearest the target:
each residue is that of rounding onto the trim codes themselves, r1 within
half a reference step u_r, each r2k within half an MSB step u_m, and each MSB
cell within (u_r + u_m) / 2, about 0.31 LSB, of BIN + 1 LSB (the dummy
stands for the step from code 63 to 64). The rounding unit only sets where
the rounding turns; it adds nothing to a cell in use. Without mismatch all 15
MSB cells are alike, r2k is common too, and calibration leaves
0.924 |r1 + r2| of endpoint INL.

The earlier sequence switched the rounding unit on after each search
instead, on the truncated code: the values it could reach lay half a step
off the trim codes, and so half a step off the mid code for which the cells
are sized. Static bench, no mismatch, schematic with the extracted array,
in LSB = I_REF / 16 (earlier sequence: commit a148bdc; residues from the
calibration's configurations, CAL = 1, held static in a development deck of
the same netlist, split with the comparator's threshold at 0):

| | tt, earlier | tt | ff_hot, earlier | ff_hot |
|---|---|---|---|---|
| codes: reference / each MSB cell | 66 / 15, RND on | 67 / 16 | 68 / 16, RND on | 68 / 16 |
| r1 | -0.0583 | +0.0895 | +0.1505 | +0.0009 |
| r2k, every k | -0.0586 | -0.0428 | +0.0338 | +0.0339 |
| r1 + r2 at the comparator's input | -0.1169 | +0.0467 | +0.1843 | +0.0348 |
| MSB_k - (BIN + B0) in use, from the bench's states | -0.1168 | +0.0465 | +0.1845 | +0.0348 |
| endpoint INL after calibration | 0.108 | 0.043 | 0.170 | 0.032 |
| DNL after calibration | 0.115 | 0.046 | 0.182 | 0.035 |
| INL with the codes used at the other temperature and supply | 0.195 | 0.045 | 0.330 | 0.185 |
| endpoint INL before calibration (mid code, RND off) | 0.043 | 0.043 | 0.032 | 0.032 |

Steps at the comparator's input: u_m 0.3154 (tt) and 0.3148 LSB (ff_hot),
u_r 0.2998 and 0.2940 LSB; rounding units 0.1518 and 0.1495 LSB (0.481 and
0.475 u_m) on the MSB cells, 0.1520 and 0.1496 LSB (0.507 and 0.509 u_r) on
the reference. In the earlier sequence the rounding units' departure from
half a step moved r1 + r2 by -0.004 (tt) and -0.005 LSB (ff_hot); now it
moves only the point where each search turns, by at most 0.008 LSB. Every
other part between the searches and use stays within 0.0024 LSB:

- the cells' output impedance between calibration (each output carrying
  64 LSB, 25 mV below VDD) and use (the outputs at each code): r1 + r2 at
  the comparator's input and MSB_k - (BIN + B0) from the states agree
  within 0.0002 LSB;
- the dummy carries B0's current within 0.00001 LSB;
- the bias between the searches: VBN and VBC agree within 1 uV in every
  configuration; each trial's input in the bench's calibration transient
  is the held state's within 0.44 uV (tt) and 0.84 uV (ff_hot), 0.0011 and
  0.0024 LSB; the 15 MSB searches see the same inputs within 0.4 uV;
- the comparator: one threshold serves every search; the comparator alone
  trips at -0.09 uV (tt) and -0.38 uV (ff_hot) (comparator transfer bench),
  inside the bracket of each run's decisions, and it cancels.

What remains is the rounding itself. Without mismatch every MSB cell now
keeps its mid code, and the DAC keeps the error it had before calibration:
the MSB cell at mid code lies 0.047 (tt) and 0.035 LSB (ff_hot) above
BIN + 1 LSB, 0.15 and 0.11 of its step, inside half a step, so no code is
nearer. With the earlier sequence the reference at ff_hot lay within
0.001 LSB of BIN + dummy at code 68, its decision 0.15 uV from the
comparator's trip, and the rounding unit added a whole half step to r1; now
the nearest decision of each search lies 23 uV (tt) and 46 uV (ff_hot) from
the trip. With mismatch each residue is still the rounding of a 0.3 LSB
step, within the same bounds as before: static bench at tt, mismatch
samples 1 and 2, INL 0.491 and 0.170 LSB after calibration against 0.136
and 0.170 before; in sample 1 r1 is about -0.135 LSB and five MSB cells end
a step below their mid code. How the MSB cell is sized against the trim
step is open (the sign-off's pending list, cal_floor).

## 6. Design targets

Targets each block is designed to, so that the rows of section 7 hold. A
target is not a result; results are in section 7.

| quantity | target |
|---|---|
| MSB trim range | main 59 LSB + 0..9.7 LSB: +-4.8 LSB about 64 LSB |
| reference trim range | main 44 LSB + 0..39 LSB: about +-19.5 LSB, +-6.3 mV at 166 ohm |
| comparator | offset sigma <= 1.4 mV; noise <= 0.08 mV rms; decision within 5 ns of the falling CLKC edge |
| residues | abs(r1), abs(r2k) <= 0.2 LSB with trim DNL; trim DNL <= 0.05 LSB at 4 sigma |
| LSB unit matching | sigma(I)/I <= 1.5 % |
| trim codes | every final code within 1/8 to 7/8 of its range at every corner |
| headroom | unit source, cascode and on switch each >= 100 mV above saturation at every corner, output at its lowest |
| bias | VBN and VBC back within 0.05 LSB-equivalent inside each wait of section 5; bias-induced output error <= 0.2 LSB from 6 ns after a full-scale step |
| latch-driver | CLK to switch crossing <= 0.6 ns; feedthrough of the other CLK edge <= 0.25 LSB |
| MSB cell output impedance | >= 100 kohm at 10 MHz; >= 5 Mohm at DC through the switch |
| array ground drop | <= 0.2 mV at 2 mA |
| power at tt | <= 4.5 mW |

## 7. Electrical characteristics

The binding rows and their limits are those of signoff/blucaldac.limits.toml.
The table of figures, before and after calibration, with their runs and
sources, is in the README (Results) until this section carries it; what is
not met or not built stands in signoff/pending.

## 8. Timing and rules of use

- Keep RST_N low until VDD is at least 1.71 V and IREF and CLKC run, and
  release it with setup time to a rising CLKC edge: the logic has no reset
  synchronizer. DONE rises 144 CLKC cycles (N = 1) or 1374 (N = 16) after the
  first rising CLKC edge after release.
- Calibration from power-up does not work yet. With IREF and CLKC started
  together and RST_N released a CLKC cycle later, the bias is still settling
  through the reference search: its code ends far from a settled start's
  (power-up bench, which runs the reference search only, at tt in CI's run of
  commit 2ddcd7c, schematic with the extracted array: 20.3 LSB off, code 97
  for 67), every MSB cell's trim follows it (section 5), so INL and DNL after
  calibration fail. No release time that calibrates correctly from power-up
  has been established (pending powerup_decisions).
- The retiming latch is transparent while CLK is high and holds while it is
  low; the cells switch on the rising CLK edge. Change T and B only while CLK
  is low: launch them on the falling CLK edge.
- The differential output V(OUTN) - V(OUTP) is 0.78 mV per LSB at 200 ohm.
- Mode of use: NAVG = 1 (N = 16 comparisons a trim decision, 137.4 us).
  NAVG = 0 (N = 1, 14.4 us) is the test mode that the transistor benches
  simulate, since their devices are noiseless. On silicon one comparison
  carries the comparator's input noise (94 to 96 uV rms at the hot corners
  by the preamplifier's .noise, section 6) and the loads' and cells' noise,
  while one MSB trim step (0.3125 LSB) is 101 uV (166 ohm, ff, -40 C) to
  145 uV (237 ohm, ss, 125 C) at the comparator's input: at N = 1 the last
  bits of each search are decided by noise, and the reference's residue,
  which every MSB cell carries, with them. The majority of 16 lowers the
  noise's share by about 4.

## 9. Layout

The MSB and reference array is drawn by a Magic Tcl script from the kit's
device generators (layout/): each cell's four segments in common centroid
about the array's centre, each segment under its own cascode, trims beside
their cells, a ring of dummy units, VBN taken by a Kelvin line from the
array's ground centroid, and the S nets brought out to one edge in order.
Its area, its ground drop and a picture are in the README.

The DAC's benches simulate the array from its extraction: Magic's flat
netlist with capacitance to substrate and between wires, parallel fingers
merged into one device whose multiplicity is given both as m and as the kit's
mult (the kit scales a device's threshold mismatch by 1/sqrt(l w mult)).
Every wiring capacitor is kept: the small couplings of the trim control lines
together set the kick of a trim change on the bias. The
other blocks are simulated from their schematics. The extractor names the
devices itself, so the headroom bench finds the array's unit sources and
cascodes by their terminals and size.

## 10. Verification

Benches are in benches/ and run through the sign-off (signoff/blucaldac.toml);
every transient bench runs CLKC with 0.5 ns rising and 1 ns falling (deciding)
edges; the comparator bench decides alike with 1 and 2 ns rising edges
(decision time 1.12 ns at ff_cold and 2.33 ns at ss_hot with 0.5, 1 and
2 ns; development runs of the comparator bench, schematic);
the review table (doc/design_review.rst) names the test or run that covers
each known failure case; design failures met on the way, with cause and fix,
are in doc/failures.md.

### 10.1 Static bench

The static figures of section 7 come from one bench run a mismatch sample and
corner, in three decks of the whole DAC:

1. Calibration transient at N = 1: the logic of section 5 co-simulated,
   CLKC at 10 MHz (rising edges 0.5 ns, deciding falling edges 1 ns), CLK
   held high; the comparator strobed by STB decides in the 82 decision
   windows under a bounded time step. The simulator's breakpoints stand only
   at the CLKC edges where the logic's outputs change or a decision is made,
   every 1 ns over the 6 ns before each decision, and at each window's
   start. The trim codes found are read at the
   end; the bench then holds code 512 for 300 ns and reads its currents.
2. Static states: with the found trims and with the trims at mid code and
   RND off (the figures before calibration, at every corner), 51
   states each (code 0 and each
   data bit alone on it, code 1023 and each bit cleared from it, and seven
   codes solved directly), held 1 us each in one transient (Gear, so that
   long steps settle instead of ringing; data and trim edges of 0.2 ns,
   CAL and STB low). All 1024 codes are built from
   those states; the directly solved codes bound that construction within
   0.02 LSB, each state's drift over its hold's last quarter stays within
   0.002 LSB, and code 512 matches deck 1 within 0.02 LSB.
3. The found trims used at the other temperature extreme and supply limit:
   125 C for a corner below 50 C, -40 C otherwise; 1.71 V for a corner at
   1.8 V or more, 1.89 V otherwise. Rows inl_use and dnl_use.

A self-check that misses fails the run.

### 10.2 Cell output impedance bench

One MSB cell of the whole DAC at code 1023 (its switch on, OUTP at its lowest
in use, trims at mid code, CLK held high): a 0 V source between the cell's
OUTP switch drain and OUTP carries 1 V of AC, and Z = V / I there from 1 Hz
(DC) to 10 MHz. The cell is the one whose S node carries the most extracted
wiring capacitance (cell 6, 100.7 fF; cell 0 on the schematic). Rows
cell_rout_10mhz and cell_rout_dc (section 6).

| corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Z at 10 MHz, kohm (>= 100) | 619 | 697 | 655 | 500 | 595 |
| Z at DC, Mohm (>= 5) | 492 | 472 | 353 | 258 | 421 |

Development runs of the cell_rout bench, schematic with the extracted array,
no mismatch, 0.4 to 0.5 CPU-minutes a corner. The phase at 10 MHz is -89.5
to -89.7 degrees: the cell looks like 23 to 32 fF there, most of it the
switch's own drain; on the schematic alone (no S lines) tt gives 778 kohm.

### 10.3 IREF mirror and power-up benches

The IREF mirror bench feeds the IREF pin from a 1:1 kit PMOS mirror (w =
40, l = 1) from VDD whose diode takes an ideal 31.25 uA, with the bias and
both source arrays at their operating point, and prints the current it
delivers against nominal and the pin's voltage below VDD (row iref_mirror,
1 %). The power-up bench runs the whole DAC twice through the reference
search only (7 decisions, E17 to E23 of section 5): once from an operating
point with IREF = 0, CLKC low and RST_N low, IREF and CLKC then started
together at t = 0 and RST_N released 100 ns later, and once from a settled
bias; it prints the largest difference between the two runs' decision
inputs, each read 1 ns before its deciding edge as in the static bench, in
LSB at the comparator's input (row powerup_decisions, 0.05 LSB). Both rows
are missed by the present bias (section 4.6: no start-up; the pin at the
follower's gate) and stand in the pending list with their figures.
