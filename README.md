# blucaldac

blucaldac is a 10-bit, 100 MS/s segmented current-steering DAC on SKY130
1.8 V devices that calibrates its own current cells at every power-up: the
transmit DAC of an industrial ultrasonic flow meter, where pulse shape and
tone purity depend on cell matching. Full scale is 2 mA into 200 ohm per side;
its main figure is INL within 1 LSB after calibration, from 1.71 to 1.89 V and
-40 to 125 C. The design description is the datasheet (doc/datasheet.md); see
"Status" for what is not met or not built yet.

## Block diagram

```
                 CLK 100 MHz
                     |
 T[14:0],B[5:0] -> bcd_clkbuf -> bcd_driver x23 ---- switch pair ---+--> OUTP
 (user's code,     CK = CLK|CAL  latch (transparent    + dump (EN=0)  +--> OUTN
 launched on the                 while CK high),          |           |
 falling CLK edge) CAL, EN[22:0] cross-coupled driver    S[22:0]    bcd_load
                                                          |          200R/side
 IREF 31.25 uA -> bcd_bias --VBN,VBC--> bcd_msb_array (15 MSB + ref cell,      to VDD
                                          4 segments, trims, rounding units)
                                        bcd_lsb_array (32..1 LSB + dummy)
 TRIM_M[74:0], TRIM_R[6:0], RND[15:0] (logic) --> bcd_msb_array
 OUTP, OUTN --> bcd_comparator (preamplifier + StrongARM + SR latch; decides
                while CLKC is low and STB high; off and static while CAL = 0)
                --> CMP
 rtl/bcd_cal.sv (CLKC 10 MHz, RST_N, NAVG, CMP)
                --> CAL, STB, EN[22:0], TRIM_M, TRIM_R, RND, DONE, ERR
```

Cells 0..14 are the thermometer MSBs (64 LSB each), 15 the reference cell
(64 LSB, always to OUTN), 16..21 the binary cells (1..32 LSB), 22 the dummy
LSB. At power-up the logic trims the reference cell against the binary group
and then each MSB cell against the reference, by successive approximation
through the one comparator, so comparator offset and load mismatch cancel
(datasheet, section 5). One block a file in cells/; the top level is
cells/blucaldac.spice.

## Results

The DAC's benches simulate the MSB and reference array from its extraction
(Magic, wiring capacitance) and the other blocks from their schematics:
figures of such runs say "extracted array". Figures from earlier runs are
schematic throughout; none is from the model (not built). Each names its run.

### Sign-off run of this revision (extracted array)

`bash .ci/run` on a clean clone of commit 4820211 with an empty HOME, all
five corners, 6 fixed mismatch seeds a corner (each sample's
static_figures.csv; schematic with the extracted array), 99.5 minutes (5973
s). Worst of the six samples:

| row (limit) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| INL after calibration, LSB (<= 1.0) | 0.351 | 0.334 | 0.384 | 0.599 | 0.712 |
| DNL after calibration, LSB (<= 0.75) | 0.298 | 0.299 | 0.230 | 0.243 | 0.289 |
| INL with the codes used at the other temperature and supply, LSB (project row: 1.0) | 0.404 | 0.332 | 0.374 | 0.593 | 0.696 |
| DNL the same, LSB (project row: 0.75) | 0.311 | 0.441 | 0.301 | 0.440 | 0.422 |
| INL before calibration, LSB | 0.264 | 0.318 | 0.295 | 0.224 | 0.388 |
| DNL before calibration, LSB | 0.281 | 0.279 | 0.253 | 0.232 | 0.480 |
| calibration time, us (<= 20) | 14.43 | 14.43 | 14.43 | 14.43 | 14.43 |
| gain error after calibration, % (-2..2) | -0.38..0.35 | -0.48..0.36 | -0.27..0.09 | -0.27..0.29 | -0.36..0.22 |
| gain error before calibration, % | -0.15..0.20 | -0.26..0.16 | -0.38..-0.09 | -0.13..0.16 | 0.03..0.46 |
| smallest trim-code margin (1/8 = 0.125 needed) | 0.41 | 0.42 | 0.40 | 0.40 | 0.43 |
| decisions off one threshold, uV (project row: 10) | 0 | 0 | 0 | 0.45 | 0.11 |
| settle, ns (<= 6) | 2.63 | 3.04 | 3.30 | 2.39 | 2.14 |
| headroom source / cascode / switch, mV (>= 100) | 281 / 294 / 383 | 319 / 140 / 416 | 246 / 134 / 267 | 198 / 462 / 326 | 272 / 476 / 456 |
| bias loop phase margin, deg (>= 60) | 97.7 | 103.0 | 96.1 | 92.5 | 98.1 |
| bias recovery, worst wait, LSB (<= 0.05) | 0.0105 | 0.0097 | 0.0091 | 0.0113 | 0.0119 |
| comparator decision, ns (<= 5) | 1.53 | 1.64 | 2.29 | 1.59 | 1.06 |

The codes used at the other temperature and supply: 125 C, 1.71 V for the
codes found at tt and ff_cold; 125 C, 1.89 V for ss_cold; -40 C, 1.89 V for
ss_hot; -40 C, 1.71 V for ff_hot. Power 4.95 mW at tt (<= 9); comparator
offset sigma 1.01 mV at tt (<= 1.4); comparator transfer 0 decisions off one
threshold in all 30 samples; the planted comparator fault caught. The drawn
array's own configuration: SIGNOFF PASS (DRC, LVS, extraction, its row, its
planted fault). The run ended in SIGNOFF FAIL on one item only: the pending
row of the decisions' overlap, under which nothing failed any more (the
sign-off asks for such a row to go); it is gone from signoff/pending since.
Calibration lowers INL in some samples and raises it in others (worst over a
corner 0.712 LSB after against 0.388 before, ff_cold): the trim step is
0.3125 LSB, and at these matching levels the rounded residues of the 16
searches (up to half a step each; the reference's common to all 15 MSB
cells, datasheet section 5) are of the size of the cells' own errors before
calibration. Not analysed further in this revision. The stretch row inl_stretch
(0.5 LSB) was missed at ff_hot and ff_cold (0.712 LSB at ff_cold sample 6,
best-fit 0.440), a note.

Since that run the figures before calibration are taken at tt only (CI time;
the table above holds the other corners' figures of that run), and
the layout script sorts the extraction's wiring capacitors: their order
changed from build to build and, at the simulator's Newton tolerance, moved
one sample's codes by one (doc/failures.md). A rerun may therefore move a
sample whose decision lay within a few uV of its threshold.

### Sign-off run of the revision before (schematic)

`bash .ci/run` on a clean clone of commit
58e5ada with an empty HOME, all five corners, 6 fixed mismatch seeds a corner
(the run's static_figures.csv of each sample; schematic). Worst of the six
samples:

| row (limit) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| INL after calibration, LSB (<= 1.0) | 0.379 | 0.306 | 0.356 | 0.569 | 0.357 |
| DNL after calibration, LSB (<= 0.75) | 0.262 | 0.292 | 0.272 | 0.208 | 0.202 |
| calibration time, us (<= 20) | 14.43 | 14.43 | 14.43 | 14.43 | 14.43 |
| gain error, % (-2..2) | -0.37..0.37 | -0.47..0.35 | -0.33..0.10 | -0.16..0.20 | -0.23..0.16 |
| smallest trim-code margin (1/8 = 0.125 needed) | 0.41 | 0.43 | 0.40 | 0.40 | 0.43 |

Every calibration decision of every run lay on one threshold (cal_trip_overlap
0 to 2.8 uV, row 10 uV). That run also took the codes found at each corner to
the other temperature extreme and supply limit (worst INL 0.571, DNL 0.376 LSB
at ff_hot); at ff_hot sample 6 that deck's own self-check missed (0.198 LSB
against 0.02), so the deck is out of the sign-off runs since (pending
use_conditions) and the ff_hot figures above come from that run's
calibration and code decks, which passed their self-checks.

### Development runs of the revision before (schematic, one run each)

| bench | figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | run |
|---|---|---|---|---|---|---|---|
| settle | settling, ns (row: 6) | 2.63 | 3.03 | 3.30 | 2.38 | 2.12 | signoff sim settle |
| headroom | source / cascode / switch margin, mV (rows: 100) | 281 / 294 / 383 | 319 / 140 / 416 | 246 / 134 / 267 | 198 / 462 / 326 | 272 / 476 / 456 | signoff sim headroom |
| bias_loop | phase margin, deg (row: 60) | 99 | 105 | 98 | 94 | 100 | signoff sim bias_loop |
| bias_recovery | worst wait, LSB (row: 0.05) | 0.0007 | 0.0008 | 0.0012 | 0.0006 | 0.00003 | signoff sim bias_recovery |
| power | mW (row: 9, tt) | 4.95 | | | | | signoff sim power |
| static | INL / DNL after calibration, LSB, no mismatch | 0.108 / 0.115 | | | | | static bench at tt, no mismatch |
| trim_mc | carry sigma, 7-bit / 5-bit, LSB (rows: 0.0125) | 0.0065 / 0.0114 (40 seeds) | | | | | signoff sim trim_mc |

The same figures at six crossed corners (ss at 1.89 V and -40 C; ff at
1.71 V and 125 C with low and with high resistors; ss at 125 C with low
resistors; sf at -40 C; fs at 125 C, each at 1.71 V unless stated): comparator
decision 1.36 to 2.28 ns with no wrong decision; driver crossing 0.41 to
0.55 ns; headroom at least 136 mV (source, ss hot with low resistors);
bias loop phase margin 92 to 105 deg; trim carry without mismatch under
0.0006 LSB. Before the trims' off-bit PMOS switches were lengthened, fs at
125 C put 0.034 LSB on the 7-bit carry (doc/failures.md).

### Run time (one ngspice thread a run)

CI's sign-off run of commit 4820211 (clean clone, 8 cores) took 99.5 minutes;
the landing runs before it took 84 (schematic) and 91 minutes (extracted
array). CPU-minutes of one static run in that sign-off run, eight runs at once
(calibration transient / static states with the found and the mid trims / the
found trims at the other temperature and supply): tt 12.6 to 13.0 / 2.9 to 3.2
/ 1.4 to 1.6, 17.2 to 17.5 in all; ss_cold 15.8 to 17.9; ss_hot 15.2 to 16.6;
ff_hot 18.0 to 19.1 (the other temperature there is -40 C, 4.1 to 5.1);
ff_cold 33.3 to 36.7 (transient 18.9 to 22.4, states 12.7 to 13.9: 14 Newton
iterations a time point there). Since that run the mid trims are solved at tt
only: on the final code, with four runs on the machine, ff_cold samples 1 and
2 took 25.5 and 24.5 CPU-minutes (transient 18.7 and 16.7, states 6.8, other
temperature 1.0) with the figures and codes of CI's run, and tt samples 1 and
2 took 14.0 (10.5, 2.3 to 2.5, 1.25). Every bench in that run, summed over its
runs (wall minutes of each one-thread run from its files' times, eight runs at
once, so close to its CPU-minutes): static 650 (30 runs), settle 43.0 (5),
bias recovery 21.5 (5), power 17.2 (1), comparator 14.3 (5), trim Monte Carlo
14.2 (45), comparator transfer 5.6 (30), comparator offset 2.5 (20), driver
2.4 (5), headroom 1.9 (5), bias loop 0.6 (5), logic 0.1: 773 in all, 97
minutes on 8 cores; the array's own sign-off (DRC, LVS, extraction, its row
and fault) ran beside it, about 8 minutes. The static bench is over its
5-minute target and CI over its 40-minute aim (pending static_cost, with four
rounds of attempts in doc/failures.md and the analysis of why the target is
out of reach).

### Layout

![bcd_msb_array](doc/bcd_msb_array.png)

The MSB and reference array (layout/, Magic Tcl from the kit's device
generators): 213,060 um2 (360.7 x 590.8 um, signoff run of
signoff/bcd_msb_array.toml: DRC clean, LVS matched, 679 devices). Gate areas
(schematic): LSB array 1,024 um2; MSB and reference main segments 14,864
um2; trim and rounding sources 36,740 um2 (MSB trims 11,090, reference trim
25,650). Ground drop at 2 mA by hand from the drawn metal: 75 uV worst, 41 uV
across the array (layout/README.md; target 0.2 mV).

## Sign-off

The project needs `signoff`, the sign-off tool of this machine: CI runs
`signoff run signoff/blucaldac.toml` (the DAC, kind models), which compares
the locked limits itself, and `signoff run signoff/bcd_msb_array.toml` (the
drawn array, kind analog). Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows are pending the run ends in SIGNOFF OPEN: every figure not met yet,
and every row, cell and fault of the specification not built yet, stands in
signoff/pending with its reason, and CI prints that list.

## Commands

Both do all set-up themselves on a fresh machine of this kind (the EDA tools
and the SKY130 kit come with it; the Python packages are installed by
`make setup`):

    make run     # main job: builds the logic's d_cosim library and the drawn
                 # array, calibrates once at tt (N = 1, no mismatch), showing
                 # each phase as it runs, takes the static currents of all 1024
                 # codes, prints INL, DNL, gain error, calibration time and the
                 # trim codes, and draws build/run/static_tt.png
    make test    # the tests: pytest, the logic bench, the layout build and
                 # every sign-off configuration in signoff/

`bash .ci/run` is what CI runs: it installs the packages and calls `make test`.

## Using the IP

- Supply 1.71 to 1.89 V; IREF 31.25 uA into the IREF pin (1 LSB = IREF/16).
  The pin sits 0.12 V (ss, 1.71 V, -40 C) to 0.6 V below VDD. OUTP and OUTN
  each carry 200 ohm to VDD inside the IP.
- Keep RST_N low until VDD is at least 1.71 V and IREF and CLKC (10 MHz) run;
  release it at least a CLKC cycle after CLKC starts. Calibration takes 144
  CLKC cycles at NAVG = 0 (N = 1) and 1374 at NAVG = 1 (N = 16) from the first
  rising CLKC edge after the release; DONE rises then. ERR rises when a trim
  code ended at either end of its range.
- Data: each cell's retiming latch is transparent while CLK is high and holds
  while it is low; the cells switch on the rising CLK edge. Change T and B
  only while CLK is low: launch them on the falling CLK edge. The setup and
  hold limits are not characterised yet (pending).
- T[14:0] is the thermometer code of the five MSBs of the code, B[5:0] its six
  LSBs. The differential output is V(OUTN) - V(OUTP), 0.78 mV per LSB.

## Files

- cells/: the blocks, one hand-written SPICE subcircuit a file, with the
  reasons for their sizes beside the devices.
- rtl/bcd_cal.sv: the calibration sequencer (synthesisable SystemVerilog) and
  its bench rtl/tb_bcd_cal.sv.
- layout/: the drawn MSB and reference array (Magic Tcl, its Makefile, a deck
  of its node capacitances, layout notes).
- benches/: the benches (plain decks and command benches) and their scripts;
  benches/make_decks.py writes settle.sp, power.sp and bias_recovery.sp,
  and the headroom deck that benches/headroom.py runs; benches/gen_cal_logic.py
  writes cal_logic.inc (the d_cosim hookup).
- blucaldac/: Python product code: INL and DNL, SFDR, strict readers of the
  benches' result files.
- tests/: pytest; tests/cases/ holds inputs written by tests/cases/make_cases.py;
  tests/faults/ the planted faults (patches the sign-off applies to a copy).
- signoff/: the limits (an equal copy of the locked file), the two
  configurations and the pending list.
- doc/: the datasheet, the review table (design_review.rst), the design
  failures, plots.

## Status

Second revision of the whole circuit at all five corners, with the MSB and
reference array drawn, signed off on its own and simulated from its
extraction in the DAC's benches:

- The calibration transient bounds its time step through every comparator
  decision; a comparator transfer bench under the same settings holds the
  decisions monotonic and free of hysteresis at every corner and sample.
- The bias is a replica loop with a low-impedance VBN and VBC: every source,
  cascode and steering switch keeps 100 mV above saturation at every corner,
  and the bias settles inside every wait of the calibration.
- The settle and power benches start from a settled state with the latches
  transparent and take CLK and data through kit buffers.
- The 7-bit reference trim has a larger unit and the trims' off-bit switches
  are longer, so both major carries meet their DNL target.

- The static bench holds its states in one transient instead of separate
  DC solves, and judges the codes found at each corner at the other
  temperature extreme and supply limit (project rows inl_use, dnl_use).
- The calibration transient bounds its step ahead of each decision too, so
  every decision sees a settled input: one threshold serves all 16 searches
  of every run (project row cal_trip_overlap).

The DAC's benches simulate the drawn array from its extraction.

Not met or not built yet, each with its reason in signoff/pending: the
static bench's cost (about 17 CPU-minutes a run at tt against 5, out of
reach after four rounds of attempts, so CI takes well over its 40-minute
aim); the figures before calibration at the corners other than tt; the model
and the agree bench; the logic's flow; the edge runs. Design failures met on the way, with cause and fix, are
in doc/failures.md; the review table is doc/design_review.rst.
