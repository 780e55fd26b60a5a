# Tracking gear started from a window that held the phase step

The all-behavioural loop at the tt settings (preset 65, 206 kHz a step, run
`build/swap/step1_tt400`) locked at cycle 132 and shifted gear at cycle 159,
and then lost its phase. The error walked from −9 ps through zero to +67 ps
by cycle 400, and the mean code stayed between 64.5 and 64.75 where 65.0
holds the frequency.

The lock window that ended at cycle 132 ran from cycle 69 and held the 20 ps
reference step at cycle 80. The step's short transient had no run of equal
decisions longer than four, so the window counted as balanced. The span mean
then carried the step's 20 ps spread over about 60 cycles, which at 0.86 ps a
cycle for each step is a bias of about 0.4 step. The tracking gear's 1/16-step
proportional term cannot hold that, and its integral needs about 400 cycles to
remove it. In the detector-swap run (`build/swap/step2`) the same window was
not balanced, so its handover came from the next, clean window and it held
lock.

The fix belongs in the lock detector and the handover. The gear must shift
only after two balanced windows in a row whose span means agree (within 1/8
step), and the next gear then starts from their average. The rows of the swap
table were run on the logic before that change. Row 1b repeats step 1 on the
later logic, which has the two-window check and an intermediate gear. Its
phase stays within ±10 ps from cycle 83 to the end and within ±2 ps from
cycle 291, but tracking starts only at cycle 378, so a 400-cycle
settling run leaves 22 tracking cycles where the rule needs 30.
