# model: ngspice output that the bench could not read

Two runs of the `model` bench at ff stopped while reading ngspice's output
(schematic, `signoff sim`).

- The divider's ramp run wrote the sample at a corner of the supply's PWL
  twice, with the same time, and the reader refused a time that does not
  increase. The bench now drops a line whose time repeats the one before,
  and still refuses a time that goes back.
- In the regulator's run of 64 operating points, a note from the gmin
  stepping of one point landed inside the echoed value of the point before.
  The values are now kept in variables and echoed after the last point.
