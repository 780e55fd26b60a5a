# Detector resolution set by the time step

The behavioural detector in `benches/loop/behavioural.sp` samples `fb` with
event bridges, which act at the first time point past the threshold. With a
coarse maximum step it decided against the sign of the measured lead for
leads of a few picoseconds. The deck now adds a repeating breakpoint every
1 ps around each `ref` crossing. The loop bench's settling run has the
detector on transistors, whose regeneration sets the step itself, so it needs
no such grid.
