blucaldac review table
======================

The project's one table of known failure cases: each with its severity, the
fix taken (or the reason for none) and the test or run that covers it, with
its result. Results name their run and source; "pending" means the item
stands in the sign-off's pending list (signoff/pending) with its reason.

Severity: high (a binding row fails), medium (a row's margin or a target of
datasheet section 6 fails), low (a bench or document fault).

1. Review of the calibration scheme (DR1 to DR12)
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - DR1
     - A plain successive approximation truncates: the reference ends up to
       0.5 LSB low (r1, common to all MSB cells), DNL at the MSB boundaries
       0.75 to 1.1 LSB.
     - high
     - A rounding unit of half a trim step beside each trim DAC, on through
       its search, the code found then stepped up by one (datasheet sections
       4.2, 5).
     - Logic bench (RND through each search only, codes frozen after it); static
       bench prints dnl_boundary_lsb. Logic bench 34 of 34 cases pass; DNL at the MSB boundaries in the sign-off run's static figures (README, Results).
   * - DR2
     - A reference span sized at 200 ohm covers only +-10.2 mV at 166 ohm
       against a 4-sigma offset of 12 mV.
     - high
     - Comparator offset sigma <= 1.4 mV; 7-bit span +-19.5 LSB; corner
       ff_cold judged.
     - Project row cmp_offset (20 seeds, tt). The run with a forced
       +-4 sigma offset at ff_cold is pending (edge_offset_4sigma). Offset sigma 0.99 mV over 40 seeds at tt (first-cut offset bench).
   * - DR3
     - MSB segments and LSB units of different geometry drift apart by about
       1 LSB per MSB cell between ss and ff.
     - high
     - One unit device for both (w = 2, l = 8); every final trim code within
       1/8 to 7/8 of its range.
     - Static bench prints trim_margin_frac at every corner. Smallest margin 0.47 of the range at tt (static bench, no mismatch, schematic); every corner in the sign-off run.
   * - DR4
     - Enabling 128 LSB kicks VBN 3.5 mV 50 ns before the first reference
       decision; waits shorter than the bias's recovery.
     - high
     - Step-3 cells enabled at release, 16 cycles of wait, 2 cycles after each
       swap, 16 before DONE; dump switches keep parked cells in saturation.
     - Bias recovery bench (project rows); the first reference decision after
       1 and after 16 cycles and the supply-ramp run are pending
       (edge_first_decision, edge_reset_ramp). Every wait of the calibration ends within 0.0013 LSB of the settled bias at all five corners on the schematic, and within 0.0119 LSB with the extracted array (bias recovery bench, sign-off run of commit 4b57def).
   * - DR5
     - An NMOS StrongARM strobed by CLKC decides on the rising edge, where
       the logic samples: every decision one bit late.
     - high
     - CLKC inverted inside; Q valid from the falling edge, held through the
       rising edge.
     - Project row cmp_decision at every corner. 1.36 to 2.28 ns over the five corners and six crossed ones (comparator bench, schematic).
   * - DR6
     - The static bench's .dc after the transient restarts from t = 0: the
       reset state is swept.
     - high
     - Two decks with one header and netlist; deck 2 holds the found codes
       as sources and must reproduce deck 1's code-512 currents within
       0.02 LSB; I(OUTP) + I(OUTN) and switch-gate self-checks.
     - Static bench exits 1 on a self-check miss. Deck 2 against deck 1 at tt: 0.00008 LSB; construction against directly solved codes 0.0011 LSB (static bench, tt, no mismatch, schematic).
   * - DR7
     - A model that re-runs the N = 1 search from a measured offset flips
       codes on a 20 uV threshold error: the agree row would judge thresholds.
     - high
     - Agree figure from the model's own search fed trip points found by
       bisection to 1 uV; the forced-code run a diagnostic.
     - pending (agree, agree_bench): the model is not built.
   * - DR8
     - Majority of 16 leaves 0.31 sigma of noise, and the output-node noise
       was left out.
     - medium
     - Noise per comparison <= 0.12 mV, comparator <= 0.08 mV.
     - pending (cmp_noise, model): the preamplifier's .noise gives 94 to
       96 uV at the hot corners (development deck, first cut).
   * - DR9
     - A 1 mV ground drop across the array shifts cells by up to 0.45 LSB,
       unseen by a capacitance-only extraction.
     - medium
     - VBN by a Kelvin line from the array's ground centroid; VSS mesh fed
       from both ends; drop shown by hand from the drawn metal.
     - Layout notes (layout/README.md). 75 uV worst, 41 uV across the array at 2 mA, by hand from the drawn metal.
   * - DR10
     - At 237 ohm the output time constant with 2 pF is 0.47 ns: settling
       needs 4.5 ns against a 4 ns budget.
     - medium
     - Own output capacitance <= 0.73 pF per side; settle target 4.5 ns at
       ss_hot.
     - Settle row at every corner. 2.1 to 3.3 ns at the five corners (settle bench, schematic with the extracted array, sign-off run of commit 4b57def).
   * - DR11
     - The comparator's kickback in use lands at 10 MHz beside the 9.8 MHz
       tone.
     - medium
     - Comparator held in reset and unbiased while CAL = 0.
     - Project row cmp_static_cal0 at every corner; the output spectrum of
       the power bench is pending (cmp_spur_in_use).
   * - DR12
     - A stuck comparator or a trim at its end passes unnoticed.
     - medium
     - ERR = 1 when any code ends at 0 or full scale; DONE still rises.
     - Logic bench, CMP stuck at 0 and at 1 at both N: ERR and DONE rise.

2. Second review of the calibration scheme (cases 1 to 4)
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - C1
     - Trim codes found at one temperature are used at another: a trim unit
       of another geometry than the LSB unit drifts against it (0.35 LSB on
       15 units from -40 to 125 C with one w = 0.71, l = 8 device, first cut).
     - high
     - Trim units of series w = 1.4, l = 8 devices (0.02 LSB over the same
       range, first-cut stack bench, schematic).
     - The static bench's deck of the codes found at the corner used at the
       other temperature extreme and supply limit, project rows inl_use and
       dnl_use at every corner with six mismatch samples. Development runs
       on the extracted array: INL / DNL 0.189 / 0.186 LSB with the codes of
       tt sample 1 used at 125 C, 1.71 V; 0.409 / 0.382 LSB with the codes
       of ff_hot sample 6 used at -40 C, 1.71 V.
   * - C2
     - Fed the transistors' codes, the agree row cannot find a wrong model
       search.
     - high
     - The agree figure comes from the model's own search; the forced-code
       run is a diagnostic beside it.
     - pending (agree, agree_bench).
   * - C3
     - Reset released during power-up below the minimum supply gives wrong
       codes with DONE high.
     - medium
     - Rule of use (datasheet section 8): RST_N low until VDD >= 1.71 V with
       IREF and CLKC running.
     - pending (edge_reset_ramp).
   * - C4
     - The retiming latch's transparent level and launching edge were not
       named.
     - medium
     - Transparent while CLK high, switching on the rising edge, data launched
       on the falling edge (datasheet section 8).
     - Settle and power benches launch data on the falling edge; setup and
       hold limits pending (data_setup_hold).

3. Review of the first cut (R1 to R9)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - R1
     - tmax 10 ns with xtrtol=7 put 12 to 14 points through each StrongARM
       decision: decisions non-monotonic in the input; at ss_cold sample 6
       the reference and MSB searches tripped 0.8 mV apart, every MSB code 9,
       INL 1.82 LSB.
     - high
     - The calibration transient bounds its time step through each decision
       window (the truncation error of three dummy capacitors, steps of
       0.1 ns at most) and over the 5 ns ahead of it (breakpoints 1 ns apart:
       with the extracted array the trapezoidal rule rang there at 10 ns
       steps, and the decisions' overlap read 10.66 uV, doc/failures.md).
     - Comparator transfer bench under the same options (project row, every
       corner, 6 samples); the decisions' overlap over the 16 searches of
       each static run (project row cal_trip_overlap, 10 uV). 0 of 100 decisions off one threshold at ss_cold sample 6 (whole top level, fixed sources); sample 6 now calibrates to MSB codes 15, INL 0.126 LSB (static bench, first-cut bias); transfer row met at every corner, 6 samples; the planted weak StrongARM reset is caught.
   * - R2
     - The settle bench started with CLK low: every jam latch metastable at
       the operating point; its resolution kicked the bias and gave 50.6 ns
       (tt) and 55.5 ns (ff_hot).
     - high
     - Transient benches start with the latches transparent; a run that
       drifts before its step is void.
     - Settle bench at every corner. 2.1 to 3.3 ns at the five corners, drift before each step under 0.0001 LSB (settle bench, schematic).
   * - R3
     - The unit source's drain sat 31 mV above saturation at tt.
     - high
     - Bias redesigned (datasheet section 4.6).
     - Headroom bench (project rows, every corner). Smallest margins 198 mV (source), 134 mV (cascode), 267 mV (switch) over the five corners; 136 mV worst at six crossed corners (headroom bench, schematic).
   * - R4
     - VBC a 37 kohm node, VBN behind 10 kohm: microsecond tails after each
       enable change and code step.
     - high
     - Low-impedance VBN and VBC (datasheet section 4.6).
     - Bias recovery bench (project rows). Worst wait 0.0012 LSB, 0 LSB 300 ns after a full-scale code step; bias kick on the settle steps 0.001 LSB (bias recovery and settle benches).
   * - R5
     - The binary trims' major carry over the 0.05 LSB DNL target at
       4 sigma.
     - medium
     - 7-bit unit on eight times the gate area (datasheet section 4.2).
     - Trim Monte Carlo bench (project rows trim_carry7, trim_carry5). Carry sigma 0.0065 LSB (7-bit) and 0.0114 LSB (5-bit), 40 seeds at tt; without mismatch under 0.0006 LSB at every corner and crossing.
   * - R6
     - Settling judged against a mean that still moves.
     - medium
     - Final value after a long hold.
     - Settle post script and its tests (tests/test_settle_post.py). Settle post script voids a run drifting by 0.1 LSB; 11 tests.
   * - R7
     - Measurement code without tests: settle post, the construction of all
       codes from DC states, the peak and worst-spur picks, a file read
       without its row count.
     - medium
     - Tests with known answers.
     - tests/test_settle_post.py, tests/test_static_superpose.py,
       tests/test_peaks.py. 74 pytest tests pass.
   * - R8
     - The pending list lacked keys for planted faults, before-calibration
       figures, the other CLK edge's feedthrough and the comparator's spur in
       use; its headroom row quoted a figure no document gives.
     - low
     - Pending list completed and corrected.
     - signoff/pending.
   * - R9
     - Comments and documents cited documents outside the project.
     - low
     - The datasheet carries the design description; files cite its
       sections.
     - Reading of the tree (git grep).

4. Review of the revision with every corner closed (R10 to R18)
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - R10
     - Calibration makes the DAC less linear: each MSB cell's raw sigma
       (0.08 LSB) is far below the trim step (0.3125 LSB), whose rounded
       residue is up to half a step; without mismatch calibration left
       0.108 (tt) and 0.170 LSB (ff_hot) of INL against 0.043 and 0.032
       before it.
     - high
     - The floor without mismatch: the searches now round onto the trim
       codes themselves (rounding unit on through each search, the code
       found stepped up by one; datasheet section 5). The MSB sizing against
       the trim step: the window of 0.25 to 0.5 LSB is out of reach without
       a temperature drift that breaks inl_use; the unit copies with a
       finer trim are the next revision, not drawn (doc/failures.md).
     - Static bench without mismatch: INL after calibration 0.043 (tt) and
       0.032 LSB (ff_hot), equal to before. With mismatch pending (cal_floor,
       msb_sizing); cell output impedance bench (rows cell_rout_10mhz,
       cell_rout_dc): 500 to 697 kohm at 10 MHz, 258 to 492 Mohm at DC.
   * - R11
     - Power-up: with IREF and CLKC started together and RST_N released a
       CLKC cycle later, the reference search decides on a bias still
       starting; the reference code ends several LSB off.
     - high
     - A start-up device and a level-shifted loop node (first cut,
       doc/failures.md) met the row at every corner but is held back by the
       static bench's drift self-check.
     - Power-up bench, project row powerup_decisions: pending (20.2 LSB at
       tt, 23.1 at ss_cold on the present bias).
   * - R12
     - The IREF pin sits 0.14 V below VDD at ss_cold: a 1:1 kit PMOS
       mirror feeding it delivers 9.35 % less than nominal.
     - high
     - A PMOS level shifter between the pin and the follower's gate (first
       cut, with R11's, held back).
     - IREF mirror bench, project row iref_mirror: pending (9.35 % at
       ss_cold on the present bias).
   * - R13
     - N = 1 offered as an ordinary mode, while one comparison's noise is
       as large as a trim step at the comparator.
     - medium
     - N = 16 (NAVG = 1) named as the mode of use, N = 1 as the test mode
       that the transistor benches simulate (datasheet section 8, README).
     - Reading of the datasheet and README. The noise figures: pending
       (cmp_noise) until a bench prints them.
   * - R14
     - RST_N released inside a rising CLKC edge's recovery window can leave
       the logic out of reset with every cell parked: the reference is
       searched against nothing and DONE rises with ERR.
     - high
     - A two-flop reset synchronizer on CLKC (asynchronous assert,
       synchronous release) with a reset test.
     - pending (logic_flow).
   * - R15
     - The calibration transient clocked the comparator in all 144 CLKC
       cycles, 62 of them without a decision; at ff_cold its clock gate rang
       through each 1 ns rising ramp (twice tt's Newton iterations). The
       sign-off took 99.5 of CI's 120 minutes.
     - medium
     - The logic's strobe STB gates the StrongARM's clock (datasheet
       sections 4.8, 4.9); CLKC's rising edge 0.5 ns in every bench;
       breakpoints only at the CLKC edges where something happens.
     - Logic bench (STB against the schedule, 82 and 1,312 strobes);
       comparator bench (project row cmp_static_stb0; 0.5, 1 and 2 ns edges
       alike); comparator transfer bench (every corner, 6 samples); deck 1
       at tt and ff_cold against the revision before: the same 82 decisions
       and trim codes with 20 % and 48 % fewer Newton iterations
       (doc/failures.md).
   * - R16
     - The main job started six mismatch runs at once and printed nothing
       for 15 minutes or more.
     - low
     - `make run` runs one calibration at tt without mismatch and shows its
       phases as they come (benches/main_run.py).
     - Run on a fresh clone (README, Commands).
   * - R17
     - A separate agree bench would repeat the calibration transient on ten
       more runs.
     - medium
     - The agree row is judged inside the static bench from its own
       calibration (figure static.agree_inl_diff_lsb).
     - pending (blucaldac:spec:agree) until the model exists.
   * - R18
     - The rules of use promised calibration from power-up and omitted
       RST_N's setup time to CLKC.
     - medium
     - Datasheet sections 2, 5, 8 and README: release with setup time;
       calibration from power-up stated as not working.
     - Reading; pending (powerup_decisions).
