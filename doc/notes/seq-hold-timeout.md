# A held loop timed out in acquisition

CTRL.hold stops `lock_detect` from leaving the acquisition gear, but the
sequencer did not see it. With the loop held and locked, ACQUIRE's time-out
(GEAR.timeout windows, 2048 cycles at reset) fired, retrimmed, and the second
time-out ended in LOCK_FAIL with the loop's own lock flag still high.

Fix: `seq` takes `hold` and stops its acquisition timer while the loop is
held and locked. The timer still runs to 8 cycles after the release, so the
stopped-divider check is unchanged, and it runs on whenever lock drops, so a
held loop that loses lock still times out. The logic bench case `hold` keeps
the loop held for 3072 cycles after it locks, then releases it, and requires
tracking with no LOCK_FAIL and no retrim.
