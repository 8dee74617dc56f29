# Detector path skew out of budget at the fast, hot, low-supply crossing

The charge-based path skew (pfd_timing, net charge into the held output at zero phase error over the code 01 current) was within 3.2 ps at tt, ss and ff, but the crossings had not been rerun since the pump's switch gates got their pass gates. At ff, 1.71 V and 125 C it was 12.35 ps against the 10 ps budget, with up delivering the excess, and at ss, 1.71 V and -40 C it was -9.05 ps (schematic, ff and ss resistors and capacitors with their transistors). The two crossings pull in opposite directions. Low thresholds give the up half more charge and high thresholds give the dn half more, so the 21 ps between them could not be centred inside +-10 ps by any uniform shift.

The pump's group cascodes (failure note on the pump's top code) doubled the cascode drain width at both steering nodes. With the detector unchanged this moved the skew to 1.68 ps at ff, 125 C and -13.82 ps at ss, -40 C, a spread of 15.5 ps, now with the slow crossing out of budget.

We then tried the detector's output inverters one change at a time, with the new pump, in a two-cycle copy of pfd_timing at both crossings (skew at ss, -40 C and at ff, 125 C, ps):

| Change | ss, -40 C | ff, 125 C |
|---|---|---|
| none | -13.82 | 1.68 |
| dn and dn_b pull-up W 6.72 to 8.4 | -9.83 | 8.11 |
| dn and dn_b pull-up W 6.72 to 10.08 | -5.11 | 14.48 |
| up and up_b pull-up W 1.26 to 1.68 | -17.14 | -0.34 |
| pull-up 8.4 and up pull-up W 0.84 | -12.14 | 5.39 |
| pull-up 8.4 and up pull-down W 2.52 to 3.36 | -14.27 | 9.60 |
| pull-up 8.4 and dn pull-down W 0.84 to 0.42 | -1.38 | 14.39 |
| pump pass gate pfets W 2 to 3 | -15.42 | 0.05 |
| pump pass gate nfets W 1 to 2 | -13.82 | -0.08 |
| dn and dn_b pull-down W 0.84 to 0.55 | -10.42 | 5.08 |
| dn and dn_b pull-down W 0.84 to 0.42 | -5.86 | 7.80 |

Widening the dn pull-up, which sets the balance at tt, moved the fast crossing further than the slow one and widened the spread. Narrowing the dn pull-down to the minimum moved the slow crossing more and narrowed the spread to 13.7 ps, so the dn and dn_b pull-downs are now W 0.42. The reset pulse stayed within 0.6 % at every corner and crossing. The figures of the final circuit are in the detector note.
