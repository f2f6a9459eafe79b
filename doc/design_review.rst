Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (blucaldac architecture and
specification) that held for the plan, each in brief, with what the design
does about it now. The project's review table of the first review is in the
docs folder (review table, DR1 to DR12); the pending list of the sign-off
names what is not built yet.

Case 1: trim codes found at one temperature are used at another
---------------------------------------------------------------

Held. The trim's mid code is about 5 LSB of every MSB cell, built from trim
units of another geometry than the LSB unit; if the unit's temperature drift
differs from the LSB's, every MSB cell moves together when the part runs at
another temperature than it calibrated at, and the static rows (calibration
and measurement at one temperature) never see it. A first-cut trim unit of
one narrow device (w = 0.71, l = 8) moved 15 units by 0.35 LSB against the
LSB unit between -40 and 125 C at tt.

Now: the trim unit is a series pair of w = 1.4, l = 8 devices, which moves
15 units by 0.02 LSB over the same range (the same bench). The MSB segments
are made of the LSB unit itself (same w and l), so their ratio to the binary
group does not drift with temperature beyond mismatch. The static bench now
holds the codes that its calibration found and measures INL and DNL again at
the other temperature extreme and the other supply limit (deck 3: figures
inl_use_lsb and dnl_use_lsb, project rows inl_use and dnl_use).

Case 2: the agree row cannot find a wrong model search
------------------------------------------------------

Held for the plan as written: fed the transistors' final codes, the model
never runs its own search, so a wrong search goes unseen while the model
rows rely on it. The agree bench is not built yet. Its rule, for when it is:
the agree figure comes from the model's own N = 1 search, fed the sample's
cell, trim and comparator values; the run with the transistors' codes forced
is a diagnostic beside it, never the row. Listed as pending.

Case 3: reset released during power-up below the minimum supply
--------------------------------------------------------------

Held: the logic cannot tell a low supply, so a calibration that ends before
VDD reaches 1.71 V gives wrong codes and DONE rises all the same. Rule of
use, stated in the datasheet: RST_N stays low until VDD is at least 1.71 V
and IREF and CLKC run; the 16-cycle wait counts from the release. The
slow-ramp run of that rule is not built yet and is listed as pending.

Case 4: input data timing of the retiming latch
-----------------------------------------------

Held: the plan named neither the latch's transparent level nor the launching
edge. Now: the latch is transparent while CLK is high, the cells switch on
the rising CLK edge, and T and B must be stable from a setup time before the
rising edge to a hold time after the falling edge, so the user launches them
on the falling edge. The settle and power benches change data 2.5 ns after
the falling edge. The setup and hold limits themselves are not yet
characterised, nor are the benches run with data at those limits: listed as
pending.
