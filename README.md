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

RESULTS_TABLE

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

STATUS_TEXT
