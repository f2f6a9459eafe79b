# Review table

Where each finding of the design review of the plan (blucaldac design
review, DR1 to DR12) is shown in this project, and with what result. A
result names the run that made it; all are schematic simulations of the
first cut unless stated. "Pending" items stand in the sign-off's pending list.

| id | shown by | result |
|---|---|---|
| DR1 | logic bench (rtl/tb_bcd_cal.sv): RND set right after each search, codes frozen once RND is set; static bench prints `dnl_boundary_lsb` (DNL at the 15 MSB boundaries) | logic bench 34 of 34 cases pass; DNL at the MSB boundaries 0.28 LSB worst at tt, 0.21 at ss_hot (sign-off run, 6 samples); 2.02 at ss_cold sample 6 (pending cal_offset_step) |
| DR2 | a run with a forced +-4 sigma comparator offset at ff_cold | pending (edge run not built). The comparator's offset sigma is now 0.99 mV (40 seeds, tt, development Monte Carlo; project row cmp_offset over 20 seeds) against 1.4 mV |
| DR3 | MSB segments and LSB units share one device (w=2, l=8); static bench prints `trim_margin_frac` (smallest final code margin, 1/8 = 0.125 needed) at every corner | smallest margin 0.28 of the range (ss_cold), 0.38 to 0.47 elsewhere (sign-off run), all inside 1/8..7/8 |
| DR4 | first reference decision after 1 and 16 cycles; supply ramp with reset released at once; reset pulsed mid-conversion | logic bench covers reset mid-calibration (logic only); the transistor edge runs are pending. Found on the way: parked cells whose current stopped moved VBN by 37 mV; parked cells and off trim bits now dump to VDD (docs, design failures) |
| DR5 | comparator bench: Q valid after the falling CLKC edge (project row cmp_decision, every corner) | 2.29 ns worst, at ss_hot (sign-off run, every corner; budget 5 ns) |
| DR6 | static bench's self-checks: deck 2 reproduces deck 1's settled code-512 currents within 0.02 LSB; I(OUTP) + I(OUTN) within 0.5 LSB of its mean; switch gates at rails; the bench exits 1 on a miss | the bench exits 1 on a miss. Sign-off run: deck 2 against deck 1 at most 0.003 LSB (tt), 0.015 (ss_hot), 0.033 (ff_hot, a miss); sum spread at most 0.43 LSB (ff_hot); switch gates within 1 uV of a rail. Deck 1 holds code 512 1.2 us, not 200 ns (pending bias_recovery); deck 2 builds all codes from 51 DC states (pending static_direct_dc) |
| DR7 | agree row from the model's own N = 1 search (second plan review, case 2) | pending (model and agree bench not built) |
| DR8 | model bench's noise per comparison from .noise | pending (model bench not built); the preamplifier's input noise by .noise is 75 uV rms at tt and 94 to 96 uV at the hot corners (development deck) against 80 uV |
| DR9 | layout notes with the computed ground drop | pending (array not drawn). The dump switches make the array draw its full current in calibration too, so the drop is the same in calibration and use |
| DR10 | settle row at every corner | 3.3 to 3.7 ns at the ss corners (3.72 at ss_hot against the 4.5 ns budget), 2.6 ns at ff_cold; missed at tt (50.6 ns) and ff_hot (55.5 ns) by the bias's recovery after the step (pending bias_recovery) |
| DR11 | comparator bench with CAL = 0 (project row cmp_static_cal0); power bench prints `cmp_moves_mv` | no comparator node moves with CAL = 0 at any corner; CMP moved 0 mV through the power bench (tt); no spectrum of the power bench yet (the model's) |
| DR12 | logic bench with CMP stuck at 0 and at 1, both N | ERR and DONE rise in all four cases (logic bench) |
