# Design failures

Each failure met while building blucaldac, with its cause and its fix. Figures
name the run that made them; all are schematic simulations unless stated.

## Trim unit drifted against the LSB over temperature (trim DAC)
- Seen: the first trim unit, one w=0.71 l=8 device, moved 15 units by 0.35 LSB
  against the LSB unit between -40 and 125 C (tt, stack bench of the first
  cut). Codes found at power-up at -40 C would leave every MSB cell 0.35 LSB
  wrong at 125 C: DNL at every MSB boundary (second plan review, case 1).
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
  the plan's 5.
- Cause: the print step of 1 ns became the largest time step (ngspice's
  default TMAX), so every 100 ns cycle took 100 points; XSPICE also cuts trtol
  to 1; the default solver was half the time.
- Fix: tmax 10 ns, xtrtol=7 and KLU: 53 s for the same 2.5 us.

## 124-bit logic output would not build as a d_cosim library (logic)
- Seen: `ngspice vlnggen` failed to compile a 124-bit output port, and reads
  output bits through an int, so bits above 31 would be garbled.
- Cause: the vlnggen shim of ngspice-45 handles ports of up to 31 bits.
- Fix: the library's top (bcd_cal_cosim, Verilator only) splits the packed
  output into four 31-bit words in the same bit order; bcd_cal keeps the
  packed ports of the plan.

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
- Fix: a preamplifier ahead of the latch (see the comparator's notes).

## Driver's switch-gate crossing too late (driver)
- Seen: 0.596 ns from CLK to the crossing at tt, crossing at 99.9 % of VDD.
- Cause: weak stacked pull-ups in the cross-coupled gates and a slow
  gate-fall inverter: the falling gate waited for the rising one to reach VDD.
- Fix: 4 um stacked PMOS, a 3 um gate-fall NMOS, one stage less from the latch
  and a two-stage clock buffer: 0.554 ns at ss_hot (budget 0.6 ns).

## Switch source below the planned 0.9 V at ss_cold (driver, array)
- Seen: the on switch's source sits at 0.78 V at ss_cold with wsw = 16 um
  (0.81 V at 32 um).
- Cause: thresholds at ss_cold with the gate at VDD = 1.71 V.
- Fix: the array's cascode and source fit under it: the sources' drains sit
  at 0.32 V (ss_cold), the cascode keeps 0.46 V of drain-source voltage.
