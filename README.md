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

`bash .ci/run` on a clean clone of commit f2f35b6 with an empty HOME, all
five corners, 6 fixed mismatch seeds a corner (each sample's
static_figures.csv and the sign-off's values.csv; schematic with the
extracted array): SIGNOFF OPEN in 93.3 minutes (5,596 s), every locked and
project row met but those in signoff/pending (the model and agree rows, the
IREF mirror and power-up rows). Worst of the six samples:

| row (limit) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| INL after calibration, LSB (<= 1.0) | 0.491 | 0.368 | 0.586 | 0.228 | 0.400 |
| DNL after calibration, LSB (<= 0.75) | 0.262 | 0.294 | 0.282 | 0.261 | 0.286 |
| INL with the codes used at the other temperature and supply, LSB (project row: 1.0) | 0.522 | 0.483 | 0.645 | 0.341 | 0.419 |
| DNL the same, LSB (project row: 0.75) | 0.352 | 0.427 | 0.471 | 0.323 | 0.275 |
| INL before calibration, LSB | 0.264 | 0.318 | 0.295 | 0.223 | 0.388 |
| DNL before calibration, LSB | 0.281 | 0.279 | 0.253 | 0.232 | 0.480 |
| calibration time, us (<= 20) | 14.43 | 14.43 | 14.43 | 14.43 | 14.43 |
| gain error after calibration, % (-2..2) | -0.15..0.20 | -0.27..0.16 | -0.38..0.32 | -0.27..0.16 | -0.37..0.38 |
| gain error before calibration, % | -0.15..0.20 | -0.26..0.16 | -0.38..-0.09 | -0.13..0.16 | 0.03..0.46 |
| smallest trim-code margin (1/8 = 0.125 needed) | 0.42 | 0.43 | 0.40 | 0.41 | 0.43 |
| decisions off one threshold, uV (project row: 10) | 0 | 0 | 0 | 0 | 0 |
| settle, ns (<= 6) | 2.63 | 3.04 | 3.30 | 2.39 | 2.14 |
| headroom source / cascode / switch, mV (>= 100) | 281 / 294 / 383 | 319 / 140 / 416 | 246 / 134 / 267 | 198 / 462 / 326 | 272 / 476 / 456 |
| bias loop phase margin, deg (>= 60) | 97.7 | 103.0 | 96.1 | 92.5 | 98.1 |
| bias recovery, worst wait, LSB (<= 0.05) | 0.0114 | 0.0107 | 0.0098 | 0.0114 | 0.0129 |
| comparator decision, ns (<= 5) | 1.60 | 1.80 | 2.34 | 1.61 | 1.13 |
| driver crossing, ns (<= 0.6) | 0.43 | 0.56 | 0.55 | 0.36 | 0.33 |
| MSB cell output impedance at 10 MHz, kohm (project row: 100) | 619 | 697 | 655 | 500 | 595 |
| the same at DC through its switch, Mohm (project row: 5) | 492 | 472 | 353 | 258 | 421 |
| IREF from a kit PMOS mirror, % short (project row: 1; pending) | 3.24 | 9.35 | 4.41 | 1.46 | 2.77 |
| reference decisions from power-up, LSB off a settled start (project row: 0.05; pending) | 20.3 | 23.2 | 21.8 | 4.05 | 15.0 |

Power 4.95 mW at tt (<= 9); comparator offset sigma 0.92 mV at tt (<= 1.4);
comparator transfer 0 decisions off one threshold in all 30 samples; the
planted comparator fault caught; the drawn array's own configuration
SIGNOFF PASS. Each search now rounds onto the trim codes (datasheet section
5): in 12 of the 30 runs every MSB cell kept its mid code and the DAC its
error before calibration, and in four more all 15 moved together by one
code (the corner's MSB/LSB ratio), since the cells' own sigma (0.08 LSB)
is a quarter of the trim step. Where the reference's residue splits them
(tt sample 1: reference code 73, five cells at code 15), INL rises (0.491
LSB against 0.136 before). The stretch row inl_stretch (0.5 LSB) is missed at
ss_hot sample 5 (0.586 LSB), a note. The figures before calibration are
those of the revision before, sample for sample. Every operating point of
the run's decks converged by gmin stepping (in six states and
other-temperature decks at ff only after the dynamic stepping failed, by true
gmin stepping), none by a transient (the decks' logs).

CI's run of commit 2ddcd7c (clean clone, empty HOME, 8 cores), whose
circuit, benches and logic are those of f2f35b6, gave every figure of this
table and paragraph again, with SIGNOFF OPEN on the same pending rows, in
39.6 minutes (2,378 s; "Run time").

### Sign-off run of the strobe revision (extracted array)

`bash .ci/run` on a clean clone of commit 4f811fe with an empty HOME, all
five corners, 6 fixed mismatch seeds a corner (each
sample's static_figures.csv and each bench's log; schematic with the
extracted array). Worst of the six samples (ff_cold: samples 1 and 3 to 6,
see below):

| row (limit) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| INL after calibration, LSB (<= 1.0) | 0.337 | 0.274 | 0.722 | 0.441 | 0.412 |
| DNL after calibration, LSB (<= 0.75) | 0.275 | 0.215 | 0.285 | 0.227 | 0.296 |
| INL with the codes used at the other temperature and supply, LSB (project row: 1.0) | 0.344 | 0.265 | 0.687 | 0.522 | 0.488 |
| DNL the same, LSB (project row: 0.75) | 0.389 | 0.304 | 0.321 | 0.416 | 0.441 |
| INL before calibration, LSB | 0.264 | 0.318 | 0.295 | 0.224 | 0.388 |
| DNL before calibration, LSB | 0.281 | 0.279 | 0.253 | 0.232 | 0.480 |
| calibration time, us (<= 20) | 14.43 | 14.43 | 14.43 | 14.43 | 14.43 |
| gain error after calibration, % (-2..2) | -0.38..0.23 | -0.48..0.33 | -0.24..0.09 | -0.36..0.32 | -0.61..0.22 |
| gain error before calibration, % | -0.15..0.20 | -0.26..0.16 | -0.38..-0.09 | -0.13..0.16 | 0.03..0.46 |
| smallest trim-code margin (1/8 = 0.125 needed) | 0.42 | 0.43 | 0.41 | 0.41 | 0.44 |
| decisions off one threshold, uV (project row: 10) | 0 | 0 | 0 | 0 | 0 |
| settle, ns (<= 6) | 2.63 | 3.04 | 3.30 | 2.39 | 2.14 |
| headroom source / cascode / switch, mV (>= 100) | 281 / 294 / 383 | 319 / 140 / 416 | 246 / 134 / 267 | 198 / 462 / 326 | 272 / 476 / 456 |
| bias loop phase margin, deg (>= 60) | 97.7 | 103.0 | 96.1 | 92.5 | 98.1 |
| bias recovery, worst wait, LSB (<= 0.05) | 0.0105 | 0.0097 | 0.0091 | 0.0113 | 0.0119 |
| comparator decision, ns (<= 5) | 1.60 | 1.80 | 2.34 | 1.61 | 1.13 |
| comparator held with STB low, mV moved (Q static) | 0.13 | 0.14 | 0.21 | 0.13 | 0.08 |
| driver crossing, ns (<= 0.6) | 0.43 | 0.56 | 0.55 | 0.36 | 0.33 |

Power 4.95 mW at tt (<= 9). The figures before calibration are the same as
in the revision before, sample for sample: the array's mismatch draws did
not change. After calibration the worst sample moved at ss_hot: sample 3
ends at INL 0.722 LSB from 0.145 before calibration, with one decision 0.78
uV from its threshold (its trip gap); a single trim step of the reference
moves every MSB cell by 0.3125 LSB. The stretch row inl_stretch (0.5 LSB)
is missed there, a note; calibration that can raise INL this far is the
next design work (the MSB sizing against the trim step).

That run did not finish cleanly: in ff_cold sample 2 the states deck at the
other temperature (125 C, 1.71 V) failed its operating point (gmin and
source stepping, a singular matrix at the comparator's StrongARM tail) and
fell to a transient operating point, which had not ended 15 minutes later.
Cause: the states decks left the new STB input floating (the strobe
inverter's gate had no driven node); the logs show that every states and
other-temperature deck of that run fell to a transient operating point, and
that their self-checks held in the 29 runs that ended. Fixed in the next commit (STB held low
in decks 2 and 3). Checked with `signoff sim signoff/blucaldac.toml static
--corner ff_cold --samples 2` on the fixed code, not by a whole CI run:
sample 1 gives the CI run's figures within 0.00001 LSB (INL 0.277, inl_use
0.317 LSB, reference code 71); sample 2 completes with every operating point
converged (INL 0.183, DNL 0.130, inl_use 0.177 LSB, reference code 59, 0 uV
of overlap); 20.7 and 20.5 CPU-minutes (12.3 / 6.7 / 1.7).

### Development runs of this revision (one run each)

The cost work of this revision, each run against the revision before on the
same machine (schematic with the extracted array; no mismatch), in Newton
iterations, which the machine's load does not move. CPU-minutes, which the
load moves by some 30 %, were not kept side by side for these runs, except
for the driver's row; the static bench's own CPU-minutes of each deck in
CI are under "Run time":

| deck | corner | iterations before / after | time points before / after | decisions and codes |
|---|---|---|---|---|
| static deck 1, calibration transient (strobe, 0.5 ns rising CLKC edges, breakpoints only where something happens) | tt | 49,972 / 39,943 | 13,565 / 11,163 | the same 82 decisions and trim codes, inputs within 0.011 uV |
| the same | ff_cold | 97,765 / 50,988 | 15,408 / 11,524 | the same, inputs within 0.018 uV |
| static deck 2, both trim sets (0.2 ns data and trim edges) | ff_cold | 59,679 / 22,536 | 4,331 / 3,188 | every figure within 0.00004 LSB |
| static deck 3 at -40 C, 1.71 V (ff_hot's codes) | ff_hot | 17,307 / 13,106 | 1,584 / 1,715 | the same |
| comparator bench (steps of 50 ps at most) | tt, ss_hot, ff_cold | about 246,000 / 51,613 to 53,532 | 120,176 / about 24,190 | decision time within 0.01 ns |
| settle (50 ns holds) | tt | 33,414 / 12,204 | 9,987 / 3,351 | settling to 0.0001 ns |
| power (four tone periods) | tt | 73,301 / 15,807 | 18,024 / 3,830 | 4.9514 / 4.9518 mW |
| bias recovery (steps of 20 ns at most) | tt | 18,314 / 15,035 | | the same worst wait |
| trim Monte Carlo (eleven states) | tt | 25,781 / 988 | | the same figures |
| static deck 1 with a 25-device latch-driver (not kept: feedthrough) | tt | 40,116 / 39,579 | 11,163 / 11,088 | the same decisions and codes; 7.7 / 6.4 wall-minutes, run side by side |

Static bench at tt without mismatch on this revision (the main job, `make
run` on a fresh clone with an empty HOME, 17.3 minutes in all): INL / DNL
0.108 / 0.115 LSB after calibration and 0.043 / 0.046 before, gain error
-0.181 %, calibration 14.43 us, reference code 66, every MSB code 15; 10.2,
3.3 and 1.7 CPU-minutes for its three decks. Without mismatch calibration
left more INL than it found: each rounding unit, switched on after its
search, left the cells half a trim step off the codes they are sized for.
The logic now rounds onto the trim codes (datasheet section 5): static
bench without mismatch (signoff sim, samples 0) INL / DNL 0.043 / 0.046 LSB
at tt and 0.032 / 0.035 at ff_hot, the figures before calibration,
reference code 67 and 68, every MSB code 16; every other part of the floor
stays within 0.008 LSB. How the MSB cell is sized against the trim step is
the next design work.

Comparator bench with the strobe: decision 1.59 / 2.33 / 1.12 ns (tt /
ss_hot / ff_cold), Q and the latch static through two cycles with STB low
(0.13 mV at most at tt), the same decision time with 1 and 2 ns rising CLKC
edges at ss_hot and ff_cold; at the six crossed corners below decision 1.46
to 2.32 ns, no wrong decision, at most 0.21 mV of movement with STB low
(schematic, 10 ps steps). Comparator transfer bench with the new edges: 0
decisions off one threshold at every corner, six samples each. Comparator
offset sigma 0.92 mV over 20 seeds at tt against 1.01 mV in the revision
before (the strobe's devices and the bench's CLKC edges both changed; which
moved it is not isolated).

### Crossed corners (development runs, schematic)

The same figures at six crossed corners (ss at 1.89 V and -40 C; ff at
1.71 V and 125 C with low and with high resistors; ss at 125 C with low
resistors; sf at -40 C; fs at 125 C, each at 1.71 V unless stated): comparator
decision 1.36 to 2.28 ns with no wrong decision; driver crossing 0.41 to
0.55 ns; headroom at least 136 mV (source, ss hot with low resistors);
bias loop phase margin 92 to 105 deg; trim carry without mismatch under
0.0006 LSB. Before the trims' off-bit PMOS switches were lengthened, fs at
125 C put 0.034 LSB on the 7-bit carry (doc/failures.md).

The comparator with its strobe again at the six crossings: decision 1.46 to
2.32 ns, no wrong decision, Q and the latch static with STB low (0.21 mV at
most) and with CAL = 0 (comparator bench, schematic, 10 ps steps).

### Run time (one ngspice thread a run)

CI's run of commit 2ddcd7c (clean clone, 8 cores, empty HOME): 39.6
minutes. The static bench's own CPU-minutes of each run (calibration
transient / states / other temperature and supply): tt 5.2 to 5.4 / 1.3 to
1.7 / 0.6 to 0.8, 7.2 to 7.6 in all; ss_cold 7.3 to 7.9; ss_hot 7.1 to 8.5;
ff_hot 8.9 to 9.4; ff_cold 9.6 to 10.6 (5.8 to 6.7 / 2.7 to 3.3 / 0.6 to
0.8): 254 CPU-minutes for the 30 runs. Deck 1 at tt sample 1 took 40,598
Newton iterations, as many as in the run of f2f35b6, at about 7.7 ms an
iteration against about 18 there: the same work ran 2.3 times faster on
this machine that day, so the targets of 70 minutes, 400 and 17
CPU-minutes, and 520 wall-minutes of every bench, were met in this run and
missed in the run of f2f35b6 and in the landing run of commit 233f2b3
(90.3 minutes).

CI's run of commit f2f35b6 (clean clone, 8 cores, empty HOME): 93.3
minutes. The static bench's own CPU-minutes of each run
(calibration transient / static states with both trim sets / the found
trims at the other temperature and supply): tt 12.0 to 12.3 / 3.7 / 1.9,
17.6 to 17.9 in all; ss_cold 17.6 to 18.5; ss_hot 17.2 to 17.6; ff_hot 18.2
to 19.9 (its other temperature is -40 C, 3.6 to 4.0); ff_cold 24.4 to 25.0
(15.2 to 15.9 / 7.1 to 7.8 / 1.7 to 1.8): 581 CPU-minutes for the 30 runs.
Deck 1 took as many Newton iterations as before (tt, six samples: 39,813
to 40,685; 39,943 in the development run without mismatch) at about 18 ms
an iteration against about 15 in the run of 4f811fe: the machine ran
slower that day, and the run took 8 minutes more than the landing run of
the revision before.

CI's run of commit 4f811fe: tt 9.7 to 9.8 / 2.9 to 3.2 / 1.5 to 1.7, 14.2
to 14.6 in all; ss_cold 14.8 to 17.7; ss_hot 16.2 to 17.8; ff_hot 17.3 to
18.0; ff_cold 20.9 to 21.8 (13.0 to 13.7 / 6.3 to 7.1 / 1.4 to 1.7; sample
2 hung): 503 CPU-minutes over the 29 runs that finished, against 650 for
30 runs in the revision before it.

Every bench, summed over its runs: wall minutes of each one-thread run from
its files' times, eight runs at once, so close to its CPU-minutes; CI's runs
of commits 4820211, 4f811fe, f2f35b6 and 2ddcd7c:

| bench | runs | 4820211 | 4f811fe | f2f35b6 | 2ddcd7c |
|---|---|---|---|---|---|
| static | 30 | 650 | 561 (with the hung run) | 619 | 264 |
| settle | 5 | 43.0 | 17.5 | 20.7 | 8.6 |
| bias recovery | 5 | 21.5 | 17.8 | 20.7 | 8.7 |
| power | 1 | 17.2 | 4.3 | 5.4 | 2.1 |
| comparator | 5 | 14.3 | 4.8 | 5.6 | 1.9 |
| trim Monte Carlo | 45 | 14.2 | 1.2 | 1.5 | 0.6 |
| comparator transfer | 30 | 5.6 | 4.8 | 6.3 | 2.7 |
| comparator offset | 20 | 2.5 | 2.1 | 2.9 | 1.2 |
| driver | 5 | 2.4 | 3.1 | 3.7 | 1.6 |
| headroom | 5 | 1.9 | 3.1 | 3.7 | 1.1 |
| bias loop | 5 | 0.6 | 1.0 | 1.0 | 0.3 |
| logic | 1 | 0.1 | 0.2 | 0.2 | 0.1 |
| cell output impedance | 5 | | | 2.3 | 0.8 |
| IREF mirror | 5 | | | 0.5 | 0.2 |
| power-up | 5 | | | 14.2 | 6.3 |
| all | | 773 | 621 | 708 | 300 |

The array's own sign-off ran beside it. All other runs of 4f811fe had ended
about 77 minutes after the start; the run was stopped after 109 minutes,
without a verdict, on the hung ff_cold run. The landing run of commit
a148bdc (the states decks' fix) passed in 85.4 minutes (5,122 s); its bench
minutes are not on record. In the runs of 4820211, 4f811fe and f2f35b6
over the 70-minute target, and the static bench over its 400 CPU-minutes
and 17 a run: the static bench is 84 to 90 % of the sum,
its calibration transient about two thirds of each static run (pending
static_cost, with the six attempts of this revision).

The next lever, measured (doc/failures.md, "Leaner latch-driver"): deck 1
at tt without mismatch with a 25-device latch-driver in place of the
37-device one (16 % fewer devices) took 17 % less time beside the present
one on the same machine, with the same decisions; but its switch gates took
the latch's clock charge and the output jumped 1.4 LSB at each falling CK
edge, and a 29-device variant still moved the output by 0.31 LSB against
the 0.25 LSB target. The drivers' count buys time about in proportion, and
the feedthrough target leaves little of it to take.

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
- Keep RST_N low until VDD is at least 1.71 V and IREF and CLKC (10 MHz) run,
  and release it with setup time to a rising CLKC edge: the logic has no reset
  synchronizer. Calibration takes 144 CLKC cycles at NAVG = 0 (N = 1) and
  1374 at NAVG = 1 (N = 16) from the first rising CLKC edge after the release;
  DONE rises then. ERR rises when a trim search ended at either end of its
  range.
- Calibration from power-up does not work yet. With IREF and CLKC started
  together and RST_N released a CLKC cycle later, the bias is still settling
  through the reference search: its code ends far from a settled start's
  (power-up bench, which runs the reference search only, at tt in CI's run of
  commit 2ddcd7c, schematic with the extracted array: 20.3 LSB off, code 97
  for 67), every MSB cell's trim follows it, so INL and DNL after calibration
  fail. No release time that calibrates correctly from power-up has been
  established (pending powerup_decisions).
- Data: each cell's retiming latch is transparent while CLK is high and holds
  while it is low; the cells switch on the rising CLK edge. Change T and B
  only while CLK is low: launch them on the falling CLK edge. The setup and
  hold limits are not characterised yet (pending).
- T[14:0] is the thermometer code of the five MSBs of the code, B[5:0] its six
  LSBs. The differential output is V(OUTN) - V(OUTP), 0.78 mV per LSB.
- Run calibration with NAVG = 1 (N = 16): that is the mode of use. NAVG = 0
  (N = 1) is the test mode that the transistor benches simulate (their
  devices are noiseless); on silicon a single comparison's noise is as large
  as a trim step at the comparator, so at N = 1 the last bits of each search
  are noise (datasheet, section 8).

## Files

- cells/: the blocks, one hand-written SPICE subcircuit a file, with the
  reasons for their sizes beside the devices.
- rtl/bcd_cal.sv: the calibration sequencer (synthesisable SystemVerilog) and
  its bench rtl/tb_bcd_cal.sv.
- layout/: the drawn MSB and reference array (Magic Tcl, its Makefile, a deck
  of its node capacitances, layout notes).
- benches/: the benches (plain decks and command benches) and their scripts;
  benches/main_run.py is the main job;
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

- The logic strobes the comparator only in the 82 cycles a calibration (at
  N = 1) whose decision it uses; CLKC's rising edges are 0.5 ns in every
  bench. The calibration transient takes 20 % (tt) to 48 % (ff_cold) fewer
  Newton iterations for the same decisions, and the figures before
  calibration are printed at every corner again.
- The settle, power, bias recovery, trim Monte Carlo and comparator benches
  run only as long as their figures need.
- `make run` calibrates once at tt and shows its phases as it goes.

- Each search now rounds onto the trim codes themselves (its rounding unit
  on through the search, the code found stepped up by one): without mismatch
  calibration leaves what it found.
- New benches: the MSB cell's output impedance through its switch (rows
  met at every corner on the extracted array), the IREF pin fed by a kit
  PMOS mirror and the reference search from power-up (both rows pending on
  the present bias; a first cut of the bias that meets both is held back,
  doc/failures.md).
- N = 16 is named as the mode of use, N = 1 as the test mode.

Not met or not built yet, each with its reason in signoff/pending: the static
bench's cost (against 17 CPU-minutes a run, 400 over 30 runs and 70 minutes of
CI: 7.1 to 10.6, 254 and 39.6 in CI's run of commit 2ddcd7c, 17.2 to 25.0, 581
and 93.3 in that of f2f35b6, the same Newton iterations); the IREF pin and the
power-up (the bias's start-up); the MSB cells' sizing against the trim step;
the model and the agree figure; the logic's flow; the edge runs. Design
failures met on the way, with cause and fix, are in doc/failures.md; the
review table is doc/design_review.rst.
