# blucaldac

blucaldac is a 10-bit, 100 MS/s segmented current-steering DAC on SKY130
1.8 V devices that calibrates its own current cells at every power-up: the
transmit DAC of an industrial ultrasonic flow meter, where pulse shape and
tone purity depend on cell matching. Full scale is 2 mA into 200 ohm per side;
its main figure is INL within 1 LSB after calibration, from 1.71 to 1.89 V and
-40 to 125 C. This is the first cut of the whole circuit, schematic only,
closed at the typical corner; see "Status" for what is not met or not built.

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
                while CLKC is low; off and static while CAL = 0) --> CMP
 rtl/bcd_cal.sv (CLKC 10 MHz, RST_N, NAVG, CMP)
                --> CAL, EN[22:0], TRIM_M, TRIM_R, RND, DONE, ERR
```

Cells 0..14 are the thermometer MSBs (64 LSB each), 15 the reference cell
(64 LSB, always to OUTN), 16..21 the binary cells (1..32 LSB), 22 the dummy
LSB. At power-up the logic trims the reference cell against the binary group
and then each MSB cell against the reference, by successive approximation
through the one comparator, so comparator offset and load mismatch cancel
(the plan: blucaldac architecture, Calibration sequence). One block a file in
cells/; the top level is cells/blucaldac.spice.

## Results

Every figure below is from a schematic simulation (source: schematic); none is
from extracted layout yet (the array is not drawn) and none from the model
(not built). Each names the run that made it.

Sign-off run of the first cut: `signoff run signoff/blucaldac.toml`, all five
corners of the limits, 6 fixed mismatch seeds a corner for the static rows
(the run's spec/values.csv; 45 minutes of the spec check on 8 cores). The
plot docs/static_tt.png (INL and DNL against code, tt, mismatch seed 1, the
worst tt sample) was drawn from that run's table by benches/plot_static.py.

| row (limit) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| INL after calibration, LSB (<= 1.0) | 0.47 | **1.82** | 0.34 | (0.74) | (0.51) |
| DNL after calibration, LSB (<= 0.75) | 0.28 | **2.02** | 0.21 | (0.30) | (0.30) |
| calibration time, us (<= 20) | 14.43 | 14.43 | 14.43 | (14.43) | (14.43) |
| gain error, % (-2..2) | -0.26..0.42 | **-3.10**..0.22 | -0.40..0.28 | (-0.05..0.28) | (-0.39..0.33) |
| settling, ns (<= 6) | **50.6** | 3.34 | 3.72 | **55.5** | 2.55 |
| power, mW (<= 9, tt only) | 4.48 | | | | |
| INL with the codes used at the other temperature and supply, LSB (project, <= 1.0) | 0.48 | **1.89** | 0.31 | (0.70) | (0.55) |

Project rows of the blocks, same run: comparator decision after CLKC falls
2.29 ns worst (ss_hot; limit 5 ns); comparator offset sigma 1.01 mV (20 seeds,
tt; budget 1.4 mV); CLK to switch-gate crossing 0.564 ns worst (ss_cold;
budget 0.6 ns); comparator static while CAL = 0 and switch gates at their
rails at every corner.

Worst of the six samples; bold: missed. Figures in brackets were printed by
runs whose static bench then exited on its own self-checks (deck 2 against
deck 1 at code 512, and the construction of all codes from DC states,
reaching 0.033 and 0.032 LSB at the fast corners against 0.02 LSB), so the
sign-off takes no value from them. ss_cold's misses come from one sample
(sample 6) whose reference search and MSB searches saw the comparator trip
0.8 mV apart; the other five samples there reach at most 0.40 LSB INL and
0.28 LSB DNL. The settling misses at tt and ff_hot are the bias recovering
from the step's kick. All of these stand in signoff/pending with their
reasons.

From the same run: the calibration logic's bench passes 34 of 34 cases, and
DONE rises 14.43 us after the reset release at every corner. The settle and
power benches run with the trims at mid code and RND off, not with found
codes; a table of every figure before and after calibration waits for the
datasheet (pending).

Run time of one bench run at tt, one ngspice thread (wall time of the same
run on a loaded 8-core machine): static 8.0 minutes (calibration transient
4.7, the two DC decks 1.6 each; the plan's budget 5), settle 1.6 (budget 2),
power 6.4 (budget 5).

Gate area of the current sources (hand count from the netlists): LSB array
64 units of 16 um2 = 1,024 um2; MSB and reference main segments 929 units =
14,864 um2; trim DACs and rounding units 13,990 um2. The LSB unit is sized for
DNL without calibration (sigma(I)/I 0.70 %, 60 instances at tt), the MSB
segments for output impedance with the same unit device, their matching left
to the trims.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine: CI runs
`signoff run signoff/blucaldac.toml`, which compares the locked limits
itself. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows are pending the run ends in SIGNOFF OPEN: every figure not met yet,
and every row, cell and fault of the specification not built yet, stands in
signoff/pending with its reason, and CI prints that list.

## Commands

Both do all set-up themselves on a fresh machine of this kind (the EDA tools
and the SKY130 kit come with it; the Python packages are installed by
`make setup`):

    make run     # main job: builds the logic's d_cosim library, calibrates at tt
                 # (N = 1), takes the static currents of all 1024 codes, prints
                 # INL, DNL, gain error, calibration time and the trim codes
    make test    # the tests: pytest, the logic bench, the whole sign-off run

`bash .ci/run` is what CI runs: it installs the packages and calls `make test`.

## Using the IP

- Supply 1.71 to 1.89 V; IREF 31.25 uA into the IREF pin (1 LSB = IREF/16);
  OUTP and OUTN each carry 200 ohm to VDD inside the IP.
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
- benches/: the benches (plain decks and command benches) and their scripts;
  benches/make_decks.py writes settle.sp and power.sp, benches/gen_cal_logic.py
  writes cal_logic.inc (the d_cosim hookup).
- blucaldac/: Python product code: INL and DNL, SFDR, strict readers of the
  benches' result files.
- tests/: pytest; tests/cases/ holds inputs written by tests/cases/make_cases.py.
- signoff/: the limits (an equal copy of the locked file), the configuration
  and the pending list.
- docs/: design failures, the review table; doc/: the cases of the second
  review of the plan.

## Status

First cut of the whole circuit (issue: the whole blucaldac circuit, first
cut, working at the typical corner in CI): every block is a transistor-level
subcircuit, the logic runs in the transient through d_cosim, and the static,
settle and power benches run at all five corners. At tt the project row
inl_tt (6 samples) is met. Not met yet or not built yet, each with its reason
in signoff/pending: the corner rows above, the model and the agree bench, the
drawn and extracted array, the logic's flow, the datasheet and the edge runs
of the design review. The design failures met on the way, with cause and
fix, are in docs/failures.md; the review table (DR1 to DR12) in docs/review.md;
the cases of the second review of the plan in doc/design_review.rst.
