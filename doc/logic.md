# Control logic

lynpll_ctrl runs on ref and is not built yet. This page holds the rules that its sequences must
keep, so that the logic, its bench and the model are written to them. Each rule has a row in
signoff/pending until the logic and its bench show it.

## Counting q4 during calibration
q4 is the divider's second 2/3 cell, so it counts only while rstb is high and equals fvco/4 only
with p = 0. During every count (the power-up reaches of each band and the confirming count at a
level change) lynpll_seq keeps preset and the detector's reset asserted, releases rstb with p = 0,
and counts q4. After the count it pulls rstb low, loads the level's p, and then releases rst,
rstb and preset together just after a ref edge. The logic bench's divider model obeys rstb and p,
so a count taken with rstb low or with the level's p reads wrong and fails the bench.

## Loss of lock
After a loss of lock the band in use is measured again. The band is stepped only when the new
measurement puts the level outside the band's window, and then towards the level. Otherwise the
loop relocks in the same band. The failure count of a level is cleared once lock is regained, so
only two failures in a row at one level raise cal_fail.

## Stale reaches at a level change
Supply and temperature move the bands after power-up calibration. The confirming count at a level
change runs for 24 reference cycles, corrects the stored reach of the band from it, and selects
the band again before the loop is released. The relock figure is also taken with calibration done
at the opposite supply and temperature to the relock.

## Pump table
The chip holds one default pump table, so the model bench uses the logic's single default table at
every corner, never a table fitted at each corner. The spread of the pump current over temperature
and corner counts in the bandwidth budget, and lynpll_bias flattens its current over temperature
for that reason.
