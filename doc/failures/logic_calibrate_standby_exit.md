# Calibrate dropped on the standby exit

CTRL.calibrate is a one-cycle pulse, and it was taken only outside off, bias and standby. When software wrote the standby exit and calibrate in one CTRL write, the pulse arrived while the logic was still in standby and was dropped, so the exit relocked on the held codes without a search (Design review, section Review of logic, model and corners, RV10).

Fix: a calibrate in bias or standby sets the search request, and the search runs after the bias wait or the standby exit. The calibrate_with_standby_exit case shows the search and a lock on the plant's nearest band.
