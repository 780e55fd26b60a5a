# A restart left the trim sweep running

`trim_search` and `band_search` were cleared by reset alone, while the
sequencer returned to OFF on CTRL.restart, on `run` low and in manual mode. A
restart written at pass-1 code 6 brought the sequencer back to TRIM while the
old sweep was still at code 46, so the new sweep's start pulse found the
search busy and was dropped. The old sweep had measured codes 6 to 46 with
the dividers held, and it finished with TRIM_FAIL at code 46 against the
model's plateau of 13 to 28. Without the restart the same case tracked at
code 20.

Fix: `seq` drives `search_clear` in OFF and MANUAL, and `pecsamp_ctrl`
clears both searches (and their counters) with it as well as with reset.
Every way out of calibration passes through one of the two states, so no
sweep or band search outlives it. The logic bench cases `restart_trim`,
`restart_band` and `stop_start` restart in trim pass 1 and in the band
search and stop in pass 1, and each must end in tracking on the model's
trim code.
