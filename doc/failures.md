# blucaldac design failures

Each failure met while building blucaldac, with its cause and its fix. Figures
name the run that made them; all are schematic simulations unless stated.

## Trim unit drifted against the LSB over temperature (trim DAC)
- Seen: the first trim unit, one w=0.71 l=8 device, moved 15 units by 0.35 LSB
  against the LSB unit between -40 and 125 C (tt, stack bench of the first
  cut). Codes found at power-up at -40 C would leave every MSB cell 0.35 LSB
  wrong at 125 C: DNL at every MSB boundary (review table, C1).
- Cause: a narrow device has its own temperature and corner shifts; the trim's
  mid code is 5 LSB of every MSB cell, so its drift is common to all 15 cells.
- Fix: the trim unit is two w=1.4 l=8 devices in series (0.325 LSB); 15 units
  move 0.02 LSB over the same range. The rounding unit is four in series.

## A node named VDD became '{vdd}' on a long instance line (benches)
- Seen: in the first static deck the supply net inside the top level read
  '{vdd}', unconnected, and IREF sat at 92 V.
- Cause: ngspice's parameter pass rewrites an identifier equal to a parameter
  name (vdd) on instance lines longer than about 50 ports; the top level has
  220 ports. A deck with 50 ports was clean, with 100 it was not.
- Fix: the benches name the supply net VDDA at the top level's VDD port.

## Calibration transient far too slow (static bench)
- Seen: the first static deck ran 2.5 us of calibration in 185 s (14,500
  iterations of 1,300 devices): the whole bench would take 20 minutes against
  the 5-minute budget of a static run.
- Cause: the print step of 1 ns became the largest time step (ngspice's
  default TMAX), so every 100 ns cycle took 100 points; XSPICE also cuts trtol
  to 1; the default solver was half the time.
- Fix: tmax 10 ns, xtrtol=7 and KLU: 53 s for the same 2.5 us.

## Enabling cells kicked the bias (array, driver)
- Seen: VBN rose 37 mV during calibration and stood 28 mV high 2 us after CAL
  fell, so every cell ran about 20 % high at the end (static bench, tt, the
  first cut with cells whose current stopped while parked).
- Cause: a stopped cell's source falls into triode and its gate charge
  changes by about a third of Cox W L Vov; 15 MSB cells turned on at once moved
  some 6 pC onto VBN, which recovers through 10 kohm and 250 pF (2.8 us).
- Fix: a parked cell's current goes to VDD through a dump switch in its
  driver, and an off trim bit's through a PMOS switch, so no source ever
  leaves saturation. The array also draws its full current in calibration, so
  its ground drop is the same there as in use.

## Code steps kicked VBN through the trim devices (trim DAC)
- Seen: deck 2 missed deck 1's settled code-512 currents by 0.30 LSB on both
  sides; VBN stood 0.05 to 0.07 mV high 100 to 200 ns after the code step
  (static bench, tt).
- Cause: the trim units had no cascode: their drains follow S through the on
  bit switches, and S glitches when the cell switches; the trim devices'
  drain overlap carried that onto VBN.
- Fix: a cascode at VBC on every trim bit and on the rounding unit, as on the
  main segments.

## The bias had not recovered 200 ns after a code step (bias, static bench)
- Seen: with the trim cascodes in, deck 2 still missed deck 1's code-512
  currents by 0.41 LSB on both sides after 200 ns of code 512;
  after 1 us the miss was 0.013 LSB (static bench, tt, a 1 us copy of deck 1).
  VBN stood 0.11 mV and VBC 1.4 mV high 50 ns after the step, recovering
  with about 300 ns.
- Cause: switching eight MSB cells at once glitches their cascode sources;
  the sources' drain overlap carries that onto VBN, which recovers through
  the reference diode and 10 kohm into some 250 pF.
- Fix, first cut: deck 1 holds code 512 for 1.2 us before it takes the
  currents. The same recovery fails the settle row at tt (50.6 ns) and ff_hot
  (55.5 ns): the output drifts about 0.5 LSB for tens of ns after a
  full-scale step. 21 pF more on VBC alone changed tt's figure by nothing
  (50.3 ns) and ff_hot's to 40.3 ns (settle bench, a development copy). Open: a stiffer bias (decoupling or a buffer on VBN and VBC);
  the code-dependent bias kick is also a distortion term for the model
  (pending bias_recovery).

## Comparator threshold differs between the reference search and the MSB searches
- Seen: at ss_cold, mismatch sample 6 of the first-cut sign-off run, every MSB
  trim ended at code 9 and the MSB cells stood 1.7 LSB below the binary
  group: INL 1.82 LSB, DNL 2.02 LSB, gain error -3.1 %. The comparator tripped
  at -1.45 mV in the reference search and at -0.63 mV in the search of cell 0.
  With the logic replaced by fixed sources, 36 of 102 decisions of the whole
  top level lay off one threshold.
- Cause: the calibration transient's loose step (tmax 10 ns, xtrtol=7) let
  each cycle's truncation error choose its own step grid through the latch's
  regeneration (12 to 14 points), so the decision depended on the time step,
  not only on the input. The comparator alone repeats its step sequence every
  cycle and stayed monotonic under the same settings: only the whole top
  level showed it.
- Fix: breakpoints every 0.2 ns from 0.3 to 2.5 ns after each of the 82
  falling CLKC edges that carry a decision; 0 of 100 decisions off one
  threshold (-1.079 mV), and sample 6 calibrates to MSB codes of 15 with INL
  0.126 LSB (static bench, ss_cold sample 6, schematic, first-cut bias). Deck
  1 checks its own 82 decisions against one threshold; the comparator
  transfer bench sweeps each sample's trip point up and down under the same
  settings. Breakpoints 0.4 ns apart were worse than none (the trip moved
  12 uV: ngspice drops to first order after each breakpoint).

## Breakpoints dropped from a long PWL source (static bench)
- Seen: a PWL source past about 6,000 points lost its corners silently.
- Cause: ngspice's handling of breakpoints of one long source.
- Fix: the window breakpoints are split over eight sources; the bench counts
  the points in every window and fails on a short one.

## A DC state fell back to a transient operating point (static bench)
- Seen: the full-scale state of ss_cold sample 6 came from ngspice's
  transient operating point when the trims were behavioural sources of the
  state index.
- Cause: Newton failed at that point and ngspice quietly changed method.
- Fix: the trims are plain sources changed with alter between sweeps; a
  fallback to the transient operating point now fails the bench.

## One side's construction error (static bench)
- Seen: each output's current built from the DC states carried a common
  error of about I R / Rout at full scale (up to 1.5 LSB in a synthetic test),
  which cancels only in the differential current.
- Cause: the superposition is first order in the output voltages.
- Fix: the gain error is taken from the directly solved code 0 and code 1023
  states; INL and DNL from the differential construction, bounded by the
  directly solved codes.

## Direct .dc of all 1024 codes too slow (static bench)
- Seen: about 1 s a code: 17 minutes a run (tt, 128 codes timed), against the
  5-minute budget for the whole bench.
- Cause: each code flips driver latches, Newton fails from the previous
  point and ngspice falls back to gmin stepping at every point (about 150
  iterations a point of 1,300 devices).
- Fix: deck 2 solves 51 states in one .dc over a state index (code 0 and each
  bit alone on it, code 1023 and each bit cleared from it, 7 more codes) and
  builds all codes from them; the codes solved directly bound the error of
  that construction (0.019 LSB at tt, limit 0.02). A direct sweep of all
  codes stays on the pending list.

## Behavioural decoders stopped a transient (benches)
- Seen: 'timestep too small' at the first code change of a transient driven
  by B-source bit decoders (ternary expressions).
- Cause: a discontinuous B-source output in a transient.
- Fix: transient benches drive the data bits from PWL sources with 50 ps to
  1 ns edges.

## 124-bit logic output would not build as a d_cosim library (logic)
- Seen: `ngspice vlnggen` failed to compile a 124-bit output port, and reads
  output bits through an int, so bits above 31 would be garbled.
- Cause: the vlnggen shim of ngspice-45 handles ports of up to 31 bits.
- Fix: the library's top (bcd_cal_cosim, Verilator only) splits the packed
  output into four 31-bit words in the same bit order; bcd_cal keeps the
  packed ports of datasheet section 4.9.

## Logic outputs all zero at the start of the co-simulation (logic)
- Seen: CAL = 0 and every trim at 0 until the first CLKC edge.
- Cause: the two-state Verilator model starts at zero and never sees a
  falling edge on a RST_N that starts low.
- Fix: the cosim wrapper shows the reset pattern and holds reset through the
  first rising CLKC edge; benches release RST_N after three CLKC cycles.

## Comparator hysteresis (comparator)
- Seen: Q never changed for +-0.39 mV inputs (comparator bench, tt).
- Cause: the NAND SR latch's gates sat on the StrongARM outputs and loaded
  them by the latch's state.
- Fix: one equal inverter on each StrongARM output, then a NOR SR latch.

## Comparator offset over budget (comparator)
- Seen: offset sigma 3.06 mV against the budget of 1.4 mV (12 seeds, tt,
  development Monte Carlo of the first-cut StrongARM).
- Cause: with the inputs near VDD the NMOS pair runs at high overdrive and
  gives about 1.5 of gain before the latch; a latch NMOS's threshold reaches
  the input at 0.65 per mV.
- Fix: a static preamplifier (NMOS pair w=40 l=1, 13.6 kohm loads, gain 6.5
  to 9) ahead of the StrongARM, off while CAL = 0: sigma 0.99 mV (40 seeds,
  tt, development Monte Carlo with the offset bench). Its input noise by
  .noise is still 94 to 96 uV at the hot corners against 80 uV (pending).

## Preamplifier kicked the outputs (comparator)
- Seen: a 3.5 mV common-mode kick on OUTP/OUTN at each decision once the
  preamplifier was added.
- Cause: the StrongARM's source node coupled through its input pair to the
  preamplifier's outputs and back through the pair's overlap capacitance.
- Fix: 0.4 pF on each preamplifier output and a smaller StrongARM pair: 0.6
  to 0.9 mV, gone by the next decision.

## Driver's switch-gate crossing too late (driver)
- Seen: 0.596 ns from CLK to the crossing at tt, crossing at 99.9 % of VDD.
- Cause: weak stacked pull-ups in the cross-coupled gates and a slow
  gate-fall inverter: the falling gate waited for the rising one to reach VDD.
- Fix: 4 um stacked PMOS, a 3 um gate-fall NMOS, one stage less from the latch
  and a two-stage clock buffer: 0.554 ns at ss_hot (budget 0.6 ns).

## Switch source below 0.9 V at ss_cold (driver, array)
- Seen: the on switch's source sits at 0.78 V at ss_cold with wsw = 16 um
  (0.81 V at 32 um).
- Cause: thresholds at ss_cold with the gate at VDD = 1.71 V.
- Fix: the array's cascode and source fit under it: the sources' drains sit
  at 0.32 V (ss_cold), the cascode keeps 0.46 V of drain-source voltage.

## Major carry of the 7-bit reference trim over its DNL target (trim DAC)
- Seen: the step from code 63 to 64 of the 7-bit trim missed the mean step
  with a sigma of 0.0139 LSB, against 0.0125 LSB (0.05 LSB at 4 sigma), with
  the unit as two stacks of four devices (80 seeds of the trim Monte Carlo
  bench, tt, schematic); the first-cut unit (one stack of two) was worse. The
  reference's residue r1 is common to all 15 MSB cells, and its typical code
  (62) sits next to the carry.
- Cause: a binary DAC's major carry sets 64 units against 63; the carry's
  error grows with the square root of the units on both sides, and the unit
  of 0.3125 LSB is small.
- Fix: the 7-bit unit is three stacks of six w=1.4 l=8 devices in parallel,
  the 5-bit unit's current on nine times its gate area, with cascodes of the
  same multiplicity: sigma 0.0065 LSB at the carry (40 seeds, tt). The 5-bit
  unit stays (0.0114 LSB at 15 to 16, same run). A single w=4.2 l=48 device
  would not simulate: the kit's nfet_01v8 models end at l=20.

## Switch leakage on the trims' major carry (trim DAC, crossed corner)
- Seen: without any mismatch the 7-bit trim's carry (63 to 64) stood 0.018
  LSB off at ff_hot and 0.034 LSB at fs, 1.71 V, 125 C (trim Monte Carlo
  bench, no mismatch, schematic; a crossed corner outside the sign-off's
  five), against the 0.05 LSB DNL target at 4 sigma.
- Cause: each bit has one PMOS that returns its current to VDD while the bit
  is off; at l=0.15 its off leakage at 125 C is some 13 nA, one device a bit
  whatever the bit's weight, so the carry sets one leak against six.
- Fix: the PMOS is l=0.5 with its width following the bit's current (0.42 up
  to 3.36 um, drop under 0.15 V at ss_cold): the carry's error is under
  0.0005 LSB at every corner and crossing. Project rows trim_leak7 and
  trim_leak5 hold it at the five corners. l=0.5 at the minimum width first
  collapsed the off node of bit 6 to 0.04 V at ss_cold (the stack in triode),
  hence the widths.

## Unit sources 31 mV above saturation (bias)
- Seen: at tt the unit source's drain sat at 0.264 V against a saturation
  voltage of 0.233 V; gds/I was 0.40 /V, so every move of the cascode node
  reached the current. Hot corners need the drain at 0.41 V or more (Vdsat
  0.30 to 0.31 V there).
- Cause: VBC was set as Vgs of a cascode replica plus Ib * RB with a small Ib
  through 37 kohm; the hand sum used a smaller Vdsat than the kit's models.
- Fix: 125 uA into 64 cascode units at their own density stacked on a poly
  resistor, so the drain node equals I x R (0.45 to 0.55 V) and rises with
  temperature as Vdsat does: 198 to 319 mV of margin for the sources, 134 to
  476 mV for the cascodes (headroom bench, five corners, schematic). The
  first resistor (l = 4.4 um) gave 0.61 V: the poly's end resistance (about
  0.9 kohm) was left out of the hand sum; l = 3.4 um gives 0.51 V.

## Bias tails of a microsecond after every enable change (bias)
- Seen: VBC a 37 kohm node (tau about 250 ns), VBN behind 10 kohm against
  175 pF of array gates; static deck 1 had to hold its code 1.2 us.
- Cause: both bias lines were high-impedance nodes decoupled only by the
  array's own gates.
- Fix: a replica loop whose follower drives VBN and 125 uA through VBC's
  diode with 20 pF: every wait of the calibration ends within 0.0015 LSB of
  the settled bias, a full-scale code step within 0.01 LSB after 300 ns
  (bias recovery bench, schematic).

## VBN loop: margin, then a thick-oxide follower (bias)
- Seen: with the 13 pF integrator alone the loop had 50 degrees of phase
  margin; the first follower that fixed the IREF pin's compliance was a
  native 3.3 V device, outside the 1.8 V devices the DAC is built of; a low-
  threshold 1.8 V follower in strong inversion left IREF only 66 mV below VDD
  at ss_cold; a wide one (w = 80) raised the loop gain above 3 MHz.
- Cause: the follower's gate voltage sets the IREF pin's voltage (VBN plus
  its Vgs), and its gm sets the loop gain beyond the integrator's zero.
- Fix: a low-threshold follower w = 40, l = 0.15 in weak inversion (IREF 0.12
  V below VDD at ss_cold), 52 pF with a 1.6 kohm zero: phase margin 92 to 106
  degrees at the five corners and six crossed ones (bias loop bench).

## Settle deck: probes and vectors lost in ngspice loops (benches)
- Seen: the headroom deck read no device parameter inside a foreach, and the
  first settle and recovery runs had no sensitivities.
- Cause: `@m.$d.model[...]` inside a foreach yields nothing and keeps the old
  value (it needs `{$d}`); vectors made after one analysis are gone after the
  next.
- Fix: `{$d}`, a count of the devices read (no figure unless all were read),
  and values carried across analyses as strings.

## Drawn array: first DRC and LVS faults (layout)
- Seen: 206 metal-1 width errors, an m3 pad under minimum area, LU.2 on the
  NMOS bit switches, nwell faults at the last trim row, a p-tap 0.16 um from a
  switch, and LVS reporting "VBN lacks 44 gates".
- Cause: the dummies' gate tie drawn on the wrong side of its strip (a sign
  slip); a 0.125 um2 m3 pad in the gate via stack; the PMOS switches' nwell
  column between the NMOS switches and their taps; the nwell ended through the
  last n-tap; the VBN lines stopped below the top row's gate track.
- Fix: each mended in the drawing script (tie from the strip's outer edge,
  0.5 x 0.5 um pads, a p-tap beside each NMOS switch, nwell extended, VBN
  lines up to the gate track).

## The sign-off's extraction had one device a finger (layout)
- Seen: 5,031 devices from the drawn array against 651 in the schematic:
  every bench on the extracted array would run several times slower.
- Cause: the sign-off's extraction writes each finger as its own device.
- Fix: the layout's make target extracts with Magic itself, merging parallel
  fingers (ext2spice merge aggressive), and the configuration names that
  netlist as the block's extraction; the sign-off matches it against the
  schematic.

## S lines lengthened by the taller trim band (layout)
- Seen: with the 7-bit trim's six-level stacks every S line crossed a band
  some 250 um taller, and the S nodes came out at 186 to 262 fF at tt
  (extracted), against 95 to 97 fF in the schematic.
- Cause: the pins sat at the bottom edge, below the trim band.
- Fix: pins at the top edge, each S line ending at its lowest stub, and the
  reference trim's last level with its cascodes and switches next to the main
  array: the MSB cells' S nodes 134 to 166 fF at tt. The reference's S15
  reaches 264 fF at ff_hot, where bit 6's triode switch joins its 192-finger
  cascode's drain to S15; the reference is parked in use, so the array's
  capacitance row judges S0..S14 and prints S15 apart.
- Also met: Magic's nwell.4 on a tapless nwell column through the tail rows
  (the column now ends at the lowest switch row).

## A working file lost to a checkout (process)
- Seen: an uncommitted rewrite of the static bench was overwritten by
  `git checkout` of that path while trying to undo a local experiment.
- Cause: the experiment and the rewrite were in the same uncommitted file.
- Fix: the rewrite was rebuilt from a copy of an earlier state and the
  functions last printed; the decks it writes were checked byte for byte
  against those of a run of the lost version (calibration, DC and other-
  temperature decks identical at tt), and its figures at tt equal that run's.
  Work is committed as it lands.

## Merged devices of the extraction lost their mismatch scaling (layout)
- Seen: the array's C-only extraction, once included in the DAC's benches,
  carried each merged group of fingers as one device with M=n and the kit's
  mult parameter at its default of 1 (first bench runs on the extraction).
- Cause: the kit draws a device's threshold mismatch as sigma/sqrt(l w mult);
  ngspice's m multiplies the current but not the mismatch, so every merged
  segment would have drawn the mismatch of a single finger, sqrt(n) too wide
  (sqrt(15) for an MSB segment). The schematic gives both mult and m.
- Fix: the layout script writes mult=n beside every M=n of the extraction.

## Bias recovery transient stopped on the extracted array (benches)
- Seen: the bias recovery bench, with the array from its extraction, stopped
  at 3.6 us with "timestep too small" on the branch of a rounding-unit
  control source (tt); on the schematic it ran. Dropping the extraction's
  zero-valued capacitors moved the stop to 3.4 us.
- Cause: the bench's absolute current tolerance of 1e-14 A; the control
  lines now carry the wiring capacitance to the array's nets, and their
  sources' currents at each 100 ps control edge could not be converged to
  10 fA.
- Fix: abstol at its default, 1e-12 A (0.01 LSB is 20 nA); reltol 1e-6 and
  vntol 1 nV stay. The schematic gave the same figures with either abstol
  (worst wait 0.00071 LSB, tt). On the extraction the worst wait is 0.0105 LSB
  (tt, the first reference-trim change), against 0.05: the trim lines couple
  to VBN and VBC through the drawn wiring.

## Every DC state of the static bench solved from scratch (benches)
- Seen: each of the 51 states of the static bench's DC deck fell back to gmin
  stepping, some 350 Newton iterations a state (3.9 CPU-minutes at tt); a
  ramped state index, rshunt and a buffered bias did not help.
- Cause: under HSPICE compatibility (ngbehavior=hsa, which the models need
  while they are read) ngspice's .dc runs its full operating-point solve at
  every point, from the start guess and not from the point before; the
  Newton attempt that opens that solve never converges on this circuit, so
  every state paid 100 iterations for nothing before gmin stepping.
- Fix: option noopiter in the DC decks: each state goes straight to gmin
  stepping, which starts from zero either way. The currents of every state
  are unchanged to the last printed digit at every corner (tt and ff_hot
  sample 6 with their found codes; ss_cold sample 6, ss_hot and ff_cold with
  the trims at mid code), and the deck takes 2.2 against 3.9 CPU-minutes at
  tt (1.7 against 2.6 at ff_hot, 2.1 to 3.1 against 3.1 to 4.4 elsewhere).

## Continuation from one DC state to the next (benches)
- Seen: with the compatibility read again without HSPICE mode before the
  sweep, a state unchanged from the one before converges in about six
  Newton iterations, but any change that touches an enabled MSB cell (one
  data bit, the trim bits, the index in quarter steps, or the changing cells
  parked, switched and enabled again) still fails within 100 to 400
  iterations and falls back to gmin stepping: 40 of 51 states, and 117 of
  151 points with the parked sub-steps (9.5 CPU-minutes).
- Cause: not isolated. One enabled MSB cell with one trim bit on is enough
  (without its trim DAC, or with a 4 um switch, the step converges); a
  device gmin of 1e-11 lets one cell converge but not the array. The
  comparator, held in reset, is not needed for it.
- Fix: none kept as a .dc; the states became one transient (below).

## Other-temperature deck missed a directly solved code (benches)
- Seen: the found codes of ff_hot, mismatch sample 6, used at -40 C and
  1.71 V: the construction missed code 960 by 0.198 LSB (its limit 0.02);
  the deck took 17.9 CPU-minutes.
- Cause: at that temperature and supply dynamic gmin stepping fails on most
  states; the fallbacks (true gmin and source stepping, and five times
  ngspice's transient operating point) leave some states off their DC
  solution. I(OUTP) + I(OUTN), which is the same in every state to 0.001
  LSB when all states are solved, is off by -0.10 LSB (B2 alone), -0.01 LSB
  (T5, T8, T12, T13) and +0.19 LSB (code 960 directly): the miss is a bad
  direct state, not the construction.
- Fix: the states are no longer separate DC solves: one transient holds them
  one after another (below), and the deck is back in the sign-off runs.

## Calibration transient too costly (static bench, open)
- Seen: deck 1 took 11.4 CPU-minutes at tt, 10.2 at ss_cold, 11.1 at ss_hot,
  9.5 at ff_hot and 18.0 at ff_cold (no mismatch, schematic, other runs
  beside it), against 5 for the whole static run. ngspice's rusage over its
  first 3 us at tt: device evaluation 77 % of the analysis, KLU factor 9 %,
  solve 3 %, truncation error 3 %, events and d_cosim the rest; parsing and
  subcircuit expansion 14 s a run. At tt 12,900 time points (one in ten
  rejected), 3.8 Newton iterations a point; at ff_cold 14,500 points, 6.4
  iterations a point. 4,600 points lie in the 82 decision windows (56 each),
  46 a CLKC cycle outside them, about 22 after each CLKC edge.
- Cause: after each breakpoint ngspice restarts at first order with a tenth
  of the gap to the next one and doubles from there, so each 0.2 ns gap of a
  window takes four to five points; outside the windows the truncation error
  at trtol 7 sets the step after each edge and rejects one point in ten.
- Tried, one at a time (first 3 us at tt unless stated); none is kept:
  - device bypass: evaluation 31 % less, deck 1 7.8 CPU-minutes at tt, but
    reference code 65 for 66 and MSB codes 13 to 16 for 15 (INL 1.27 LSB),
    34 uV of trip overlap, deck 2 off deck 1's code 512 by 10 LSB (full run,
    tt): a bypassed device keeps its current while its voltages move within
    the Newton tolerance, far coarser than a trim decision's tens of uV.
  - method=gear: 44 % more time points (with bypass).
  - xmu=0.3: 6 % more time points.
  - tmax 25 ns: 3 % fewer points (with bypass); between the edges the step
    sits at tmax for only about six points a cycle.
  - trtol 100: 10 % fewer points than trtol 25, as many iterations (4.7 a
    point), more CPU time.
  - trtol 25: rejections one point in fifty; deck 1 8.7 (tt), 8.2 (ss_cold),
    8.8 (ss_hot), 8.6 (ff_hot) and 15.3 (ff_cold) CPU-minutes with the same
    trim codes, calibration time and INL/DNL at all five corners and the
    windows' points unchanged (54 to 58); but the comparator transfer bench
    at ss_hot, mismatch sample 1, decided -0.01 mV 0 going up and 1 coming
    down (xfer_bad 1, 23.8 uV of hysteresis), where trtol 7 gives 0 and
    0.001 uV (cause not isolated: the step outside the windows sets the
    state each decision starts from).
  - step bound from XSPICE temporary breakpoints (a triangle oscillator of
    5 GHz switched on in the windows; toy deck): ngspice lands on each corner
    without the tenth-of-the-gap restart, but the step after a landing is
    at most twice the remainder that reached it, so a window costs as many
    points as with breakpoints, and every step is first order. Not kept.
  - step bound from the truncation error of dummy capacitors driven by
    sources of time (kept, see Fix): with two phases (sin and cos) the
    bound moved by 19 % with the phase and rejected about one point in two
    inside the windows; the first full runs took over twice their CPU time,
    because pwl() of a B source extrapolates its last segment, so the
    envelope went negative and large after the last window and the bound
    shrank without end.
- Fix (kept): inside each decision window the step is bounded by three 1 fF
  capacitors on 5 cos(1.25e10 t - k 60 deg) V (k = 0, 1, 2) under an
  envelope of time that rises over 0.1 ns from the falling CLKC edge and
  falls over 0.2 ns after the window, ending on a flat segment; one
  breakpoint at the window's start. Each charge stays below chgtol, so the
  allowed step is set by the source alone (0.084 to 0.091 ns) and is the
  same at every corner. The bench now fails a window with a step above
  0.1 ns or fewer than 23 points. Deck 1 at tt (extracted array), mismatch
  sample 1: 11,460 time points and 45,478 iterations against 13,067 and
  49,351, 9.5 CPU-minutes against 10.7 (windows 31 points against 55,
  longest step 90.4 ps against 106.0 ps); sample 2: 11,509 points and
  45,452 iterations against 13,006 and 49,496 (11.2 CPU-minutes against 10.7
  under a fuller machine); both with the same trim codes, calibration time,
  INL, DNL and trip gap. At ff_cold, sample 1: 13,453 points and 91,029
  iterations against 15,127 and 93,915, 20.2 CPU-minutes against 21.6, the
  same trim codes, calibration time, INL and DNL, trip gap 23.4 uV against
  25.8 uV (0 decisions off one threshold); at ff_cold the points saved carry
  fewer iterations (3 %), the Newton solves of the regeneration at longer
  steps take more. Comparator transfer bench, 6 samples at each of
  the five corners: 0 decisions off one threshold, hysteresis at most
  0.0075 uV, trip points within 5.3 uV of the breakpoint runs, 30 to 31
  points a window (53 to 57 before), longest step 92.3 ps, 13 to 14 %
  fewer time points.
- Open: the edges without a decision (breakpoints at every CLKC corner; a
  B-source CLKC with breakpoints only at the rising and the decision edges
  is written but not run), and a trtol between 7 and 25, are not tried.

## Calibration decisions apart by 10.7 uV on the extracted array (static bench)
- Seen: in the first sign-off run with the array from its extraction (CI's
  script on a clean clone of commit 4b57def), the project row on the
  decisions' overlap read 10.66 uV at ss_cold, mismatch sample 1, against
  10 uV, and 9.89 uV at tt, mismatch sample 5; at ss_cold the reference
  search's last decision took 1065.1 uV as 1 while MSB cell 3's search took
  1075.8 uV as 0. On the schematic the worst over every corner and sample
  was 2.8 uV.
- Waveform of that run: at the reference decision V(OUTP) - V(OUTN) read
  1043.4 uV 20 ns before the falling CLKC edge, 1082.3 uV at 5 ns and
  1065.1 uV at 1 ns, while MSB cell 3's first decision, two cycles after its
  swap, stood within 0.05 uV. Between the trim change and the decision the
  simulator stepped at tmax (10 ns) and the input alternated from one point
  to the next (981.6, 1141.9, 1037.3, 1107.6, 1064.5 uV), as did the
  reference cell's node S15 (795.53, 795.21, 795.41, 795.24 mV).
- Cause: the trapezoidal rule's ringing, not the circuit. The same deck cut
  at 2.75 us with tmax 0.5 ns (ss_cold, sample 1, extracted array) reads
  1080.2, 1080.3, 1080.4 and 1080.4 uV at 20, 10, 5 and 1 ns before that
  edge, S15 within 0.7 uV of 795.319 mV from 30 ns before it and VBN within
  0.4 uV over the last 40 ns; the seven reference decisions' inputs moved
  0.05 to 1.9 uV over their last 20 ns and decided as before. A mode of S15
  and the outputs with a time constant of about 0.5 ns, kicked by each trim
  change, rings at steps twenty times longer; the breakpoint at the edge
  restarts at first order, so the comparator integrated an input still
  collapsing from the ringing value (1053.8 to 1081 uV in the first 1.5 ns).
  VBC still recovered from the reference-trim change (46 uV over the last
  40 ns), inside the 0.23 uV the input moved: neither the bias, the
  comparator's kickback nor the cell's own settling explains the overlap.
- Fix: breakpoints every 1 ns from 6 to 1 ns before each falling CLKC edge
  that carries a decision (static.py, step_control; the comparator transfer
  bench takes the same); the step there is 0.52 ns or less. The cut deck then
  reads the seven reference decisions within 0.2 uV of the tmax 0.5 ns run.
  Static bench, extracted array: ss_cold samples 1 and 2 overlap 0 (gaps 4.6
  and 42.2 uV), the same trim codes, inl 0.228 and 0.194 LSB, dnl 0.295 and
  0.139 LSB as before; tt samples 1 and 2 overlap 0 (gaps 13.0 and 5.7 uV),
  inl 0.233 and 0.325, dnl 0.201 and 0.238 LSB, the same codes; tt sample 5
  (deck 1 by hand) overlap 0, gap 1.9 uV, the same codes and code-512
  currents. Deck 1 takes 16 % more time points; its CPU time moved by -2 to
  +32 % on a shared machine. The comparator transfer bench keeps 0 decisions
  off one threshold at the five corners, samples 1 and 2, its trip points
  within 1.1 uV of before.
- Kept together with the windows' truncation-error bound (section above):
  static bench at ss_cold, samples 1 and 2, overlap 0 (gaps 4.6 and 42.2
  uV), the same trim codes, inl and dnl as in the proof runs above, deck 1
  11.5 and 11.7 CPU-minutes; comparator transfer bench at the five corners,
  six samples each: 0 decisions off one threshold, hysteresis at most
  0.0001 uV, 30 to 31 points a window.

## Static states held in a transient rang under the trapezoidal rule (benches)
- Seen: the 51 states of a trim set held 1 us each in one transient, tmax
  0.25 us, the default trapezoidal rule (found and mid trims, 102 states,
  tt, mismatch sample 1, the calibration's codes of an earlier run): the
  differential current of a state still moved 0.23 LSB over its hold's last
  quarter, up to 0.24 LSB off the .dc of the same states, a switch gate
  24 mV off its rail where the .dc puts it within 0.2 uV; 6.2 CPU-minutes.
- Cause: steps far longer than the circuit's time constants; the
  trapezoidal rule does not damp such modes, so the solution rang from point
  to point and never settled.
- Fix: method=gear: within 0.0004 LSB of the .dc in every state, INL and
  DNL within 0.0001 LSB, but 8.9 CPU-minutes (7,096 points); with trtol 50,
  since only the end of each hold is read and its drift is checked, 2.9
  CPU-minutes (2,175 points) with the same figures. A 0.5 us hold left 0.0098
  LSB of drift with the mid trims and moved that set's INL by 0.014 LSB: the
  hold stays 1 us and the bench fails a run whose states drift more than
  0.002 LSB over the last quarter of their hold. The codes found at 27 C
  used at 125 C, 1.71 V solve in 1.6 CPU-minutes (51 states, drift 0.0006
  LSB, construction misfit 0.0015 LSB).
- Against the .dc states of CI's run of commit 4b57def (sample 1, the same
  netlist and codes; found and mid trims, gear, trtol 50): every state within
  0.0002 (ss_cold), 0.0001 (ss_hot), 0.0006 (ff_hot) and 0.0005 LSB
  (ff_cold); INL and DNL within 0.0002 LSB. CPU-minutes for the two sets,
  with seven runs on eight cores: 3.6, 3.1, 2.6 and 15.5; ff_cold takes 14
  Newton iterations a time point (4.9 at tt), as its .dc took true gmin
  stepping on half the states. Cause not isolated: on the first 10 us of
  the found set at ff_cold (13.4 iterations a point), the comparator
  replaced by a resistor gave 13.5, gmin 1e-10 12.2, trtol 7 8.6 on twice
  the points, gear of order 1 8.8 on 2.2 times the points; none is kept. The deck of
  the other temperature that missed before (codes of ff_hot sample 6 used at
  -40 C, 1.71 V): misfit 0.0019 LSB against 0.198, drift 0.0001 LSB, INL /
  DNL 0.409 / 0.382 LSB, 5.0 CPU-minutes.


## Extraction's capacitor order changed from build to build (layout)
- Seen: CI's run of commit 4820211 calibrated ss_cold, mismatch sample 1, to
  reference code 73 and MSB codes one above those of a run of the same
  benches on the build of this tree (72; INL 0.334 against 0.228 LSB, gain
  +0.36 against -0.06 %); the two netlists differed only in the order of
  the wiring capacitors and of their terminals (devices the same line for
  line, the capacitors the same as a set). Three builds gave three orders.
- Cause: Magic writes the capacitors in an order that changes from run to
  run. The order changes the simulator's matrix, and at its Newton
  tolerance a decision within a few uV of its threshold (4.1 and 4.6 uV of
  gap in these runs) can go either way: both codes are as right, but a
  fixed mismatch seed no longer gives one answer.
- Fix: the layout script sorts the capacitors (terminals in order, then
  the lines) and numbers them again; two builds gave the same file, with the
  same devices and the same set of capacitors as before.

## Comparator strobed in cycles whose decision nobody used (static bench)
- Seen: the calibration transient clocked the comparator in all 144 CLKC
  cycles, 62 of them in waits whose decision the logic never reads; at
  ff_cold its clock gate (the NOR on CLKC, its two-inverter buffer, node
  CKI) sat in its linear region through each 1 ns rising CLKC ramp and
  ngspice rang there from point to point: deck 1 at ff_cold took 97,765
  Newton iterations (15,408 time points) against 49,972 (13,565) at tt
  (static bench, no mismatch, schematic with the extracted array, the
  revision before).
- Cause: a comparator clocked whether or not its result is used, and a
  clock ramp slow enough to hold a fast, high-gain gate half on.
- Fix: the logic drives STB, high only in the cycles whose comparison it
  uses (82 at N = 1); the comparator's clock gate takes STB in place of CAL,
  and the preamplifier stays on with CAL. CLKC's rising edge is 0.5 ns in
  every bench, the deciding falling edge 1 ns; in the calibration transient
  CLKC is a B source and breakpoints stand only at the edges where the
  logic's outputs change or a decision is made. Deck 1, same machine, no
  mismatch: tt 39,943 iterations and 11,163 points (-20 %, -18 %), ff_cold
  50,988 and 11,524 (-48 %, -25 %); at both corners every one of the 82
  decisions the same, every decision's input within 0.018 uV of the run
  before, the same trim codes. The comparator bench gives the same decision
  time, polarity and quiet states with 0.5, 1 and 2 ns rising edges
  (ff_cold: 1.12 ns each); the comparator transfer bench holds 0 decisions
  off one threshold at all five corners, six samples each, with the new
  edges.
- Tried, not kept: xtrtol 15 in the calibration transient's options (about
  10 % fewer iterations by the earlier profile): the comparator transfer
  bench with it gave one hysteretic decision at ff_hot, mismatch sample 4
  (18.1 uV of hysteresis; 0 at trtol 7), and 25 points a decision window
  against 30.
- Tried, not kept: the logic's output edges (the d_cosim output bridges)
  0.2 ns instead of 1 ns: deck 1 without mismatch 40,407 Newton iterations
  at tt (+1.2 %) and 46,917 at ff_cold (-8.0 %), the same 82 decisions,
  inputs within 0.05 uV; not proven at the other three corners, and too
  small a gain to carry the change.

## Trim Monte Carlo's .dc fell back to gmin stepping at every code (benches)
- Seen: the trim Monte Carlo deck's .dc of 162 states (every code of both
  trim DACs and their rounding units) took 25,781 Newton iterations at tt
  without mismatch and 25,740 to 60,036 with it (seeds 1 to 10), some 23
  CPU-seconds a run; the sign-off's 45 runs took 14.2 CPU-minutes. Every
  state fell back to dynamic gmin stepping whatever itl2 (10 to 1000), gmin
  (1e-13 to 1e-15), reltol or the solver.
- Cause: the 7-bit DAC: its operating point alone needs gmin stepping at
  any code (about 190 iterations from scratch), the 5-bit DAC's converges in
  18. Under HSPICE compatibility every .dc point opens with a Newton attempt
  of at least 100 iterations that never converges here (the static bench's
  states, above).
- Fix: with the S nodes held, each bit's branch draws its own current
  whatever the other bits do, so every code is code 0 plus its bits' steps:
  eleven states (code 0, each bit alone, the rounding units alone, and the
  codes of the major carries and of full scale solved directly, which give
  the carries and mean steps), with option noopiter. The run prints no
  figure when the built codes miss the solved ones by more than 1e-5 LSB;
  they miss by 7e-10 LSB at most (40 seeds at tt). 920 to 2,966 iterations
  a seed, 1.6 CPU-seconds a run with the sign-off's overhead; every figure
  of seeds 1 to 10 the same to its printed digit; sigma of the carries over
  the 40 seeds 0.00647 and 0.01142 LSB, as before. Without mismatch at the
  five corners every figure the same but the 7-bit carry at ff_hot and
  ff_cold, 4e-10 LSB apart.

## Transient benches held their states longer than the figures need (benches)
- Seen: the settle deck ran 450 ns at a 50 ps step (9,987 points, 33,414
  Newton iterations, 9.3 CPU-minutes at tt); the power deck 2.05 us (18,024
  points, 73,301 iterations, 20.3 CPU-minutes); by the sign-off of commit
  4820211 the two took 43.0 and 17.2 CPU-minutes of its 773.
- Cause: each settle code was held 200 ns, and the output lies within
  0.0006 LSB of its 200 ns value from 20 ns after a step (tt, ss_hot); the
  power was averaged over 19 periods of the tone, and any 4 whole periods
  from 20 ns on give the same mean within 0.2 % of the row's margin.
- Fix: settle holds of 50 ns (150 ns in all: 3,351 points, 12,204
  iterations, 3.6 CPU-minutes at tt; 3.5 at ss_hot, 3.9 at ff_cold against
  10.6): settle_ns 2.6342 against 2.6343 ns at tt, 3.3007 against 3.3008 at
  ss_hot, 2.1374 against 2.1375 at ff_cold. The bias kick is read against
  VBN and VBC at the end of the shorter hold and drops from 0.00210 to
  0.00186 LSB (tt), 0.00199 to 0.00167 (ss_hot) and 0.00242 to 0.00217
  (ff_cold), against 0.2: the slow tail of under 0.0006 LSB left at 50 ns is
  the bias recovery bench's step row. Power over 4 tone periods from 30 ns: 4.9518 against
  4.9514 mW, 3,830 points, 15,807 iterations, 4.8 CPU-minutes (tt).
- The bias recovery deck's step limit went from 5 to 20 ns: every wait and
  step figure the same to its printed digit at the five corners (worst wait
  0.0104699, 0.00970512, 0.00912371, 0.0112713, 0.0118874 LSB at tt,
  ss_cold, ss_hot, ff_hot, ff_cold), 4,000 to 4,400 points against 5,550
  to 5,950, 14,000 to 15,700 iterations against 17,100 to 18,900.

## Static states at ff, -40 C: 14 Newton iterations a point (static bench)
- Seen: deck 2 with the found and the mid trims (102 states) took 59,679
  Newton iterations on 4,331 time points at ff_cold (13.8 a point, 14.6
  CPU-minutes) against 12,816 on 2,147 at tt (6.0, 3.6 CPU-minutes); deck 3 of
  ff_hot (its codes at -40 C, 1.71 V) 17,307 on 1,584 (10.9, 4.3 CPU-minutes)
  against 4,454 on 1,194 for tt's codes at 125 C (static at each corner, no
  mismatch, schematic with the extracted array).
- Cause: the data edges. Counted between stops of the transient, a hold took 2
  iterations a point; the rest went to the 2 ns after each data edge, most
  where a bit falls (ff_cold, 0.1 ns edges: 164 iterations in 11 points from
  0.1 to 0.5 ns after an edge where one bit falls and one rises, 48 in 8 where
  one bit rises alone). CLK is held high, so the latches are transparent and
  each changing driver's input gate (NOR, then inverter) drives its jam latch
  and gate logic through the skew between DINB and DIN, a window that use
  never shows (data change while CK is low, datasheet section 4.4). On the
  first six states at ff_cold (0.1 ns edges): 1,282 iterations as drawn, 574
  with DINB and DIN as ideal sources, 677 with the inverter alone ideal, 687
  with the NOR alone ideal; VBN and VBC as sources, or the comparator removed,
  left 1,286 and 1,282. Not a fault of the driver.
- Fix: data and trim edges of 0.2 ns (1 ns before). Decks 2 and 3, Newton
  iterations and CPU-minutes, 1 ns (runs above) against 0.2 ns (the same decks
  with 0.2 ns edges, run by ngspice in copies of those run folders): tt 12,816
  / 3.6 and 4,454 / 1.5 against 11,448 / 3.2 and 5,440 / 1.8; ss_cold 12,403 /
  3.3 and 4,809 / 1.4 against 13,190 / 3.6 and 5,350 / 1.9; ss_hot 11,075 /
  3.1 and 7,086 / 1.9 against 10,118 / 3.1 and 6,900 / 2.2; ff_hot 8,610 / 2.7
  and 17,307 / 4.3 against 10,696 / 3.4 and 13,106 / 3.3; ff_cold 59,679 /
  14.6 and 4,065 / 1.4 against 22,536 / 5.4 and 5,237 / 1.8. Every state's
  current moved by at most 0.0001 LSB; INL and DNL, found, before calibration
  and in use, by at most 0.00004 LSB (INL at ff_cold 0.030315 to 0.030355
  LSB), gain by 0.000002 %; of the self-checks the misfit by 0.0003 LSB (tt,
  0.00188 to 0.00219), the sum spread by 0.0002 LSB, dc_match and drift by
  under 0.0001 LSB; all within the drift the bench allows a state (0.002 LSB).
  The gate-rail distance did not move. Not to the printed digits: a state's
  end value carries its hold's residual drift, which follows the edge.
- Tried, not kept (first six states of deck 2 at ff_cold: 2,738 iterations
  with 1 ns edges, 831 with 0.2 ns): 0.1 ns edges 1,282 (the whole deck 27,844
  at ff_cold, 12,174 at tt; ff_hot's deck 3 at -40 C 11,027); 0.3 ns 1,743;
  each state launched by CLK (low, data, high, 0.1 ns edges) 1,206 on half
  again as many points; trtol 100 with 0.1 ns edges 2,068. On the first six
  states of ff_hot's deck 3 at -40 C: breakpoints 0.1 to 2 ns after each 0.1
  ns edge 1,286 against 752, trtol 7 1,326, itl4 30 no change. Deck 3 at -40 C
  still costs about twice deck 3 at 125 C: open.

## Extraction's smallest capacitors merged to ground: tried, not kept (layout)
- Seen: the array's extraction carries 5,464 wiring capacitors, 800 of them
  written as 0 (ext2spice cthresh 0), taken for about a sixth of the device
  evaluation in the static bench's calibration transient.
- Tried: capacitors below a threshold dropped (Magic's cthresh) or merged
  (coupling capacitors lumped to VSS at both their nodes, each node's
  capacitors to VSS summed into one), counted on the extraction of this
  tree. Dropped at 0.01 / 0.03 / 0.1 / 0.3 / 1 fF: 4,046 / 3,846 / 2,771 /
  1,886 / 1,175 capacitors; the S nodes' wiring capacitance (64 to 101 fF)
  down by at most 0.38 / 0.48 / 0.69 / 2.99 / 14.8 %; VBN's by 0.03 % or
  less up to 0.3 fF (0.30 % at 1 fF); VBC's unchanged up to 0.1 fF, 2.8 %
  at 0.3 fF, 5.5 % at 1 fF. At 0.1 fF some internal nodes of the trims lost
  more: 12.7 % of 64.5 fF, 9.4 fF of 136.7 fF. Merged at the same
  thresholds: 4,046 / 3,846 / 2,771 / 1,940 / 1,301 capacitors, every
  node's total kept; an S node's share moved from coupling to ground is the
  share dropped above; VBC's none up to 0.1 fF (at 0.3 fF 33 fF, 13.4 fF of
  it to the TM lines).
- Merged at 0.1 fF (2,771 capacitors), runs of 2026-12-21, static bench
  without mismatch, schematic with the extracted array: the full extraction
  (signoff sim) against the merged one (the same bench in a copy of the run
  folder; deck 1 on the full extraction, so copied, repeated the sign-off
  run's iterations and figures exactly at tt). tt, deck 1: 49,989 Newton
  iterations against 49,972, 13,570 time points against 13,565, 12.5
  CPU-minutes against 11.7 (12.6 for the copy on the full extraction); the
  same trim codes, calibration time, ip512/in512, INL, DNL and gain;
  decision inputs moved by up to 0.19 uV, trip gap 75.426 uV against
  75.438; held states: precal INL 0.043244 against 0.043236 LSB, state
  drift 0.00052076 against 0.00051871 LSB. ff_cold, deck 1: 98,262
  iterations against 97,765, 15,445 points against 15,408, 23.6 CPU-minutes
  against 23.1; the same codes; decision inputs moved by up to 0.45 uV, trip
  gap 92.70 uV against 92.26, longest window step 90.27 ps against 92.65,
  INL 0.0303155 against 0.0303153 LSB. Bias recovery (signoff sim on both):
  worst wait 0.0097 LSB against 0.0105 at tt (0.0119 at ff_cold either
  way); kick of the first reference-trim change 0.0146 against 0.0202 LSB
  at tt, of the second 0.160 against 0.178 (tt) and 0.202 against 0.227 LSB
  (ff_cold). Settle: bias kick 0.0020841 against 0.0020952 LSB (tt),
  settle time 2.6346 against 2.6343 ns. Headroom: the same figures.
- Cause: a merge leaves the step control as it was, so it saves no Newton
  iterations, and the time it saves an iteration is below the 30 % by
  which a run's CPU time moves on a shared machine (the same deck took 11.7
  and 12.6 CPU-minutes). The small couplings from the trim control lines
  add up on the trims' internal nodes and on the S nodes: together they set
  the kick of a trim change on the bias, which the bias recovery bench
  measures.
- Not kept: the script keeps every capacitor.

## Comparator bench at 10 ps steps throughout (benches)
- Seen: the comparator bench took 14.3 CPU-minutes over its five runs in
  the sign-off of commit 4820211: its transient's print step of 10 ps also
  set its longest step, so 1,200 ns took 120,176 time points and about
  246,000 Newton iterations a corner.
- Cause: ngspice bounds the step by the print step when no longest step is
  given.
- Fix: steps of 50 ps at most (the print grid stays 10 ps for the
  measurements): 24,181 to 24,196 points and 51,613 to 53,532 iterations at
  tt, ss_hot and ff_cold. Decision time 1.59 / 2.33 / 1.12 ns against 1.60 /
  2.34 / 1.13 ns before (tt / ss_hot / ff_cold), no wrong decision, Q and the
  latch static with STB low and with CAL = 0 to the same 0.1 uV, input
  capacitances the same to their printed digits. The supply current with
  CAL = 1, read at one instant (145 ns, information only), reads 65.1
  against 61.9 uA at ss_hot and the same elsewhere.

## STB left floating in the static states decks (static bench)
- Seen: CI's run of commit 4f811fe, ff_cold mismatch sample 2: the deck of
  the found trims at 125 C, 1.71 V failed its operating point (dynamic and
  true gmin stepping, then source stepping; "singular matrix" at the
  comparator's StrongARM tail node) and fell to a transient operating
  point, which had not ended after 15 minutes. The logs of the 29 runs that
  ended show the same fall in every states and other-temperature deck (60
  decks, every corner): each reached its states from a transient operating
  point, and their self-checks (drift, rails, code 512 against deck 1, the
  directly solved codes) held, so their figures stand.
- Cause: the top level gained the comparator's strobe input STB, and the
  states decks, which drive every other control from a source, did not
  drive it: the strobe inverter's gates floated, and the clock gate and
  the StrongARM's tail sat at whatever the solver found.
- Fix: the states decks hold STB low, as CAL (the logic's state with
  CAL = 0). ff_cold, signoff sim with samples 1 and 2 on the fixed code:
  sample 1 as in the CI run within 0.00001 LSB; sample 2 completes, INL
  0.183 LSB; all four states decks reach their operating point by gmin
  stepping, none by a transient.

## Leaner latch-driver: tried, not kept (driver, cost)
- Aim: the 23 latch-drivers are 851 of deck 1's 1,683 transistors (37
  each) and static through calibration, and device evaluation is most of a
  calibration transient's time (section "Calibration transient too costly").
- Tried: the cross-coupled OAI gates and their inverters (16 devices a
  driver) replaced by two NOR gates GP = not(M or ENB), GN = not(MB or
  ENB) with a 12 um stacked pull-up and a 1.5 um pull-down each.
  - 25 devices (NMOS pass gates alone, no CK inverter): deck 1 at tt
    without mismatch, run beside the 37-device driver on the same machine at
    the same time: 39,579 against 40,116 Newton iterations, 11,088 against
    11,163 time points, 6.4 against 7.7 wall-minutes (-17 %): the same
    decisions and trim codes. Driver bench: crossing 0.30 to 0.49 ns (0.33
    to 0.56 before), feedthrough of the CLK edges 0.09 to 0.12 LSB on one
    driver (0.012 to 0.019 before). Settle bench at tt: the DAC's output
    jumped 1.07 mV (1.4 LSB) at every falling CK edge, settle 45.4 ns
    against the 6 ns row.
  - 29 devices (the first cut's complementary pass gates and CK inverter,
    pass gates of 0.42 um): driver crossing 0.59 ns at ss_cold against 0.6,
    feedthrough 0.020 to 0.029 LSB on one driver; settle bench at tt 2.55
    ns, but the output moved 0.31 LSB from its value in each 40 ns hold
    against the 0.25 LSB target at the outputs (datasheet section 6; the
    37-device driver 0.12 LSB in the same deck). Smaller NOR pull-ups
    speed the crossing but raise the feedthrough (8 um: 0.52 ns, 0.036 LSB
    at ss_cold).
- Cause: a NOR input is the latch node itself. The charge that the pass
  gates put on M and MB as CK falls (52 mV on M with 2 um gates) reaches
  the switch gates through the NOR's pull-up gate, and the 15 MSB cells'
  kicks add at the output. In the 37-device driver the OAI gate and the
  inverter behind it hold the switch gate from a rail.
- Kept: the 37-device driver. The lever measured: 16 % fewer devices gave
  about 17 % less time for deck 1, so the drivers' count buys time about in
  proportion; the count falls only by the switch-gate isolation (8 devices
  a driver, 22 %), which the feedthrough target needs. Schematic with the
  extracted array, development runs; all figures at tt unless stated.

## MSB cell output impedance bench: an operating point a cell (benches)
- Seen: the first cell output impedance bench measured all 15 MSB cells,
  one AC analysis each; it had not ended after the bench's 5 minutes at tt.
- Cause: ngspice solves the operating point again for every AC analysis,
  16 s of the whole DAC with the extracted array at tt: 15 cells cost some
  4 minutes before the deck's own parse.
- Fix: one cell, the one whose S node carries the most extracted wiring
  capacitance (the lowest impedance at 10 MHz; cell 6, 100.7 fF), in one AC
  sweep from 1 Hz to 10 MHz: 0.4 to 0.5 CPU-minutes a corner.

## MSB cells sized for 0.25 to 0.5 LSB drift against the LSB (study, open)
- Seen: MSB main devices sized for a raw cell current sigma of 0.25 to 0.5
  LSB (trims at mid code), no longer as copies of the LSB unit, so that a
  5-bit trim of a small step covers them. Development decks on the schematic (mismatch
  switch of the kit on, 12 fixed seeds, tt; 4 segments of w = 6.37,
  l = 1.6 um, 41 um2 a cell, under the present cascodes and trims): sigma
  against the binary group 0.27 / 0.31 / 0.23 LSB at 27 / -40 / 125 C, as
  sized, but every MSB cell moves +5.29 LSB against the binary group from
  -40 to 125 C (the same for all 15 cells; without mismatch +5.29, +5.17
  and +5.39 LSB at tt, ss and ff). Codes found at one extreme and used at
  the other would put about 5 LSB of DNL on every MSB boundary (rows
  inl_use, dnl_use: 1.0, 0.75).
- Cause: the main devices share VBN with the LSB unit (w = 2, l = 8), so at
  a fixed current their total W/L is fixed (14.75 for 59 LSB) and their gate
  area goes as L squared: 0.25 to 0.5 LSB needs about 12 to 48 um2, l about
  0.9 to 1.8 um (27 C). Over l = 1 to 2 um the kit's nfet_01v8 at that W/L
  moves against the w = 2, l = 8 unit by +3.7 to +17 LSB a cell from -40 to
  125 C, with segments 1 to 31 um wide; over l = 0.8 to 8 um the drift
  crosses zero only near l = 3.2 um (+0.02 tt, -0.23 ss, +0.25 ff, main
  devices alone), where the sigma is 0.12 to 0.17 LSB. A main device other
  than the unit also spreads the cell against the binary group over
  corners (-1.91 to +1.82 LSB at l = 3.2, against -0.13 to +0.20 for the
  unit copies, trims at mid code), which the trim span must cover.
- Checked: the static bench at tt without mismatch on a schematic copy
  with the l = 1.6 cells gives INL 0.174 LSB after calibration, but 1.92 /
  2.05 LSB INL / DNL with the codes used at 125 C, 1.71 V (rows inl_use,
  dnl_use), against 0.194 / 0.207 for the present cells (schematic).
- Fix: none drawn. The window 0.25 to 0.5 LSB cannot be met on the shared
  VBN without the temperature drift above; l = 3.2 um cells (142 um2 a
  cell) would need a 5-bit span of about 7 LSB (step 0.22 LSB). Keeping the
  unit copies (63 units) and a 5-bit trim of 1/16 LSB steps (unit: two
  w = 0.42, l = 12 devices in series, 0.060 LSB; span 1.86 LSB) leaves
  sigma 0.09 to 0.11 LSB against the binary group, -0.16 to +0.08 LSB over
  corners and -0.016 LSB of common drift from -40 to 125 C; on the same
  bench and copy it gives INL / DNL 0.065 / 0.069 LSB after calibration and
  0.071 / 0.076 with the codes used at 125 C; at ff_cold with the kit's
  mismatch (samples 1 and 2) INL 0.094 to 0.132 LSB after calibration
  against 0.193 to 0.340 before, inl_use 0.098 to 0.178, dnl_use 0.083 to
  0.107, trim-code margin 0.375 at least. Not drawn: the array is drawn from
  the schematic; its trim's DNL and leakage runs and the other corners are
  open.

## MSB trim span sized for twice the cells' mismatch (MSB array, open)
- Seen: the MSB array's schematic puts a cell's mismatch at "0.2 LSB a
  cell"; development decks on the extracted array (mismatch switch of the
  kit on, 20 fixed seeds, tt, trims at mid code) give 0.049 / 0.059 / 0.041
  LSB within an array and 0.080 / 0.095 / 0.066 LSB against the binary group
  at 27 / -40 / 125 C. The 5-bit span (9.7 LSB, step 0.3125 LSB) is about 100
  sigma wide, and its rounded residues (up to 0.156 LSB) exceed the errors
  they correct: INL after calibration above INL before it (sign-off runs
  of the last two revisions, Results).
- Cause: the comment counts a multiplied segment as one unit's draw; the kit
  divides a device's threshold mismatch by sqrt(l w mult).
- Fix: open; the comment and the span go with the next drawn revision of the
  array (previous entry).

## IREF pin too close to VDD for a PMOS mirror (bias, open)
- Seen: the IREF pin is the follower's gate, 0.14 V below VDD at ss_cold
  (0.35 V at tt, 0.60 V at ff_hot). A 1:1 kit PMOS mirror (w = 40, l = 1,
  its diode fed an ideal 31.25 uA) from VDD delivers 9.35 % less than
  nominal at ss_cold, 3.24 % at tt, 4.41 % at ss_hot, 1.46 % at ff_hot,
  2.77 % at ff_cold (IREF mirror bench, schematic, row iref_mirror, 1 %).
- Cause: the mirror's diode needs 1.00 to 1.26 V; its output device, with
  0.14 V, sits deep in triode. The pin's voltage is set by the follower's
  gate, VBN plus a weak-inversion gate voltage.
- First cut, not in this revision: a low-threshold PMOS source follower
  between the pin and the follower's gate (pfet_01v8_lvt w = 20, l = 1, its
  body at VDD), biased 31 uA from the VBC branch's mirror (pfet_01v8 w = 4,
  l = 1 on node p): the pin sat 0.88 to 1.25 V below VDD and the mirror
  delivered within 0.06 to 0.88 % at the five corners (worst ss_cold). With
  its body tied to its source and a 100 kohm bias resistor instead, ss_cold
  read 1.04 %. Held back by the static bench's drift self-check (below).

## Reference search decided on a bias still starting (bias, open)
- Seen: with VDD up, IREF and CLKC started together from zero and RST_N
  released one CLKC cycle later, the seven reference decisions (falling
  CLKC edges at 1.80 to 2.40 us) read inputs up to 20.2 LSB (tt) and 23.1
  LSB (ss_cold) off those of a settled start; the reference code ended at
  96 (tt) and 112 (ss_cold) instead of 66. At the first decision VBC was
  300 mV (tt) and 538 mV (ss_cold) short (power-up bench, schematic with
  the extracted array).
- Cause: IREF alone charges the loop's 52 pF node to 1.4 to 1.6 V before
  VBN rises, and VBC's 20 pF then fills from a branch current that grows
  with VBN; the loop's crossover of 0.4 to 0.7 MHz settles what is left.
  With 52 pF the arrays' current came within 1e-4 of its final value only
  3.9 us (ss_cold) and 4.3 us (ss_hot) after IREF started (a development
  deck of the bias and arrays alone).
- First cut, not in this revision: with the level shifter above the loop's
  node sits at 0.6 to 0.8 V, so IREF reaches it in about 0.5 us; the loop
  capacitor halved (32 units, 26 pF, zero resistor 3.2 kohm: crossover
  0.65 to 1.6 MHz, phase margin 72 to 96 degrees); a start-up device
  (pfet_01v8_hvt w = 1, l = 1, gate on VBC) lifting the follower's gate
  until VBC rises, 1 pA (tt) to 21 nA (ff_hot) once settled. The seven
  inputs then lay within 0.0093 LSB (ss_hot) of a settled start's, with the
  same reference code at every corner; its planted fault (the start-up's
  gate tied to VDD) read 8.79 LSB at tt. 24 units of loop capacitor did not
  settle at ss_cold within 5 us: not kept. Bias recovery worst wait 0.0128
  to 0.0177 LSB (0.0091 to 0.0119 before); at full scale the bias at the
  first decision was still 0.52 LSB-equivalent off at ss_hot, while the
  decisions, which compare cells that the bias scales alike, were within
  0.0093 LSB.
- Why held back: the static bench at tt failed its drift self-check with
  it: the first state after the trims change to mid code still moved
  0.0037 LSB over its hold's last quarter (limit 0.002; every other state
  0.0007 LSB or less), its figures otherwise the main job's. Suspect: the
  level shifter's bias follows VBN through the VBC branch's mirror, a second
  path from VBN back to the follower's gate. Not analysed.

## Calibration left more INL than it found without mismatch (logic)
- Seen: static bench without mismatch at tt and ff_hot on commit a148bdc
  (signoff sim, samples 0, schematic with the extracted array): INL 0.108
  LSB after calibration against 0.043 before at tt, 0.170 against 0.032 at
  ff_hot; every MSB cell ended at code 15 (tt) or 16 (ff_hot) with its
  rounding unit on, the reference at 66 or 68.
- Cause: the rounding of the two searches onto values half a step off the
  trim codes, nothing else of weight. The logic switched each rounding unit
  on after its search, on the truncated code, so a cell could reach only
  its code plus half a step: the MSB cell, 0.047 (tt) and 0.035 LSB (ff_hot)
  above BIN + 1 LSB at mid code, could reach -0.117 or +0.198 LSB (tt),
  -0.131 or +0.184 LSB (ff_hot), never its mid code. From the run's own
  states and decisions, and the calibration's configurations held static
  with CAL = 1 in a development deck: r1 + r2 = -0.1169 (tt) and +0.1843
  LSB (ff_hot) at the comparator's input, -0.1168 and +0.1845 LSB from
  BIN + B0 in use, 0.924 of which is the INL; r1 = -0.058 and +0.151, r2 =
  -0.059 and +0.034 LSB. At ff_hot the reference at code 68 lay within
  0.001 LSB of BIN + dummy (its decision 0.15 uV from the comparator's
  trip), and the rounding unit added a whole half step to r1.
- Parts that are not the rounding, in LSB of r1 + r2: the cells' output
  impedance between calibration and use 0.0002; the dummy against B0
  0.00001; the bias and settling between the searches 0.0024 at most; the
  comparator's threshold, one for every search, within 0.001 of 0 (the
  comparator alone trips at -0.09 and -0.38 uV, comparator transfer
  bench); the rounding units, 0.475 to 0.481 of the MSB step and 0.507 to
  0.509 of the reference step, -0.004 (tt) and -0.005 (ff_hot). None was
  cut: each is a thirtieth of the rounding or less, and the rounding units
  are drawn in the array.
- Fix: the logic keeps each rounding unit on through its search and, after
  it, steps the code found up by one with the rounding unit off: the search
  then rounds onto the trim codes themselves (rtl/bcd_cal.sv; datasheet
  sections 4.2, 5). ERR now flags a search that ended at code 0 or full
  scale. Static bench without mismatch (signoff sim, samples 0): tt INL /
  DNL 0.043 / 0.046 LSB (0.108 / 0.115 before), reference code 67 for 66,
  every MSB code 16 for 15 (the code found plus one), with the codes used
  at 125 C, 1.71 V 0.045 LSB (0.195); ff_hot 0.032 / 0.035
  LSB (0.170 / 0.182), codes 68 and 16 as before but the rounding units
  off, at -40 C, 1.71 V 0.185 LSB (0.330). Both now equal the figures
  before calibration; r1 + r2 = +0.0467 and +0.0348 LSB, the MSB cell's own
  offset at mid code. The nearest decision of each search now lies 23 uV
  (tt) and 46 uV (ff_hot) from the comparator's trip. Logic bench 34 of 34
  (its expected codes, schedule and stuck cases follow the new sequence;
  the noise case compares the MSB codes against the reference code found).
  Bias recovery bench with the new schedule (rounding units toggled at the
  release, the swaps and the searches' ends; signoff sim, samples 0): worst
  wait 0.0114 LSB at tt against 0.0105 with the earlier schedule run the
  same way, 0.0114 at ff_hot against 0.0113 in CI's run of commit 4f811fe
  (row 0.05); not run at the other corners. With mismatch, static bench at
  tt, signoff sim with samples 2: sample 2 reference code 63, every MSB
  code 16, INL / DNL 0.170 / 0.120 LSB after calibration as before it
  (every MSB cell within half a step of BIN + 1 LSB at mid code, -0.091 to
  +0.117 LSB; the INL is the binary cells' own, -0.109 LSB on the 32 LSB
  cell); sample 1 reference code 73, MSB cells 0, 7, 12, 13 and 14 at code
  15, INL / DNL 0.491 / 0.262 LSB after calibration against 0.136 / 0.095
  before (inl_stretch 0.5 met by 0.009): r1 is about -0.135 LSB, near its
  half step, and those five cells, 0.029 to 0.087 LSB above BIN + 1 LSB at
  mid code, end 0.237 to 0.261 LSB below it. The earlier sequence was not
  run on these samples (CI's run of commit 4f811fe: worst of six at tt
  0.337 LSB). With mismatch the new sequence only reshuffles the rounding,
  whose bounds are those of the earlier one.
- Open: with mismatch each residue is still the rounding of a 0.3 LSB step,
  up to (u_r + u_m) / 2, 0.30 to 0.31 LSB, together (INL up to 0.28 LSB);
  the MSB cell's sizing against the trim step (the sign-off's pending
  list, cal_floor).

## Rules of use promised a calibration from power-up (documents)
- Seen: the datasheet (section 8) and the README told a user to release
  RST_N one CLKC cycle after CLKC starts, IREF starting with CLKC, and
  section 5 gave the 16 cycles after release "for the bias to start and
  settle". The power-up bench (tt, development run and CI's run of commit
  2ddcd7c, schematic with the extracted array) shows that release deciding
  the reference on inputs 20.3 LSB off a settled start's, code 97 for 67. Neither document said that
  RST_N's release needs setup time to a rising CLKC edge, which the logic's
  own hazard comment asks for (no reset synchronizer, review table R14).
- Cause: the rule was written for a settled bias; every transient bench
  started from an operating point with IREF on until the power-up bench
  came, and the documents were not brought in line with it. The reset's
  setup time stood only in rtl/bcd_cal.sv.
- Fix, documents only, the circuit unchanged: RST_N released with setup
  time to a rising CLKC edge (datasheet sections 2 and 8, README);
  calibration from power-up stated as not working, with no release time
  established (section 8, pending powerup_decisions); step 2's 16 cycles
  are for the bias to settle, too few from IREF = 0 (section 5).
