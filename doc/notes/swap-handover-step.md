# Tracking gear started from a window that held the phase step

The all-behavioural loop (`make loop-behavioural` with the tt tuning figures,
400 cycles, on the logic as first committed) locked, shifted gear and then
lost its phase. The error walked through zero to tens of picoseconds by the
end, and the mean code stayed a fraction of a step below the one that holds
the frequency.

The lock window that ended at the lock held the 20 ps reference step. The
step's short transient had no long run of equal decisions, so the window
counted as balanced, and the span mean carried the step's spread into the
tracking code. The tracking gear's 1/16-step proportional term cannot hold
that, and its integral needs hundreds of cycles to remove it.

The fix is in the lock detector and the handover. The gear shifts only after
two balanced windows in a row whose span means agree, and the next gear
starts from their average. The settling run of the loop bench is long enough
for at least 30 tracking cycles after that later shift.
