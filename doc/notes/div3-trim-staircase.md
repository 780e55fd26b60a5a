# Trim passes that outran the regulator

The first version of the `divider` bench stepped four codes every 20 ns in
the coarse pass and then walked one code at a time up from the coarse centre
and back down, with `.ic` on `vreg` at the start of each run. At tt it found
no plateau at all, or one cut short (schematic, tt, hand runs of the bench).

There were three causes:

- The regulator sources current quickly, but only the ring's 0.2 mA pulls
  `vreg` down. After the jump back to the centre `vreg` was still 50 mV high,
  so the downward walk read the first code below the centre as unlocked.
- An `.ic` on `vreg` below its settled value leaves the error amplifier
  saturated with the pass device fully on, and `vreg` then ran up to 1.7 V.
- With `vreg` moving through a window, the restorer's delay moves with it,
  and `d3` ran up to 1.1% off the ring node although the ring was locked. A
  0.2% test on `d3` called such codes unlocked.

Both passes now step upwards only, every run starts from its own operating
point, and `d3` is judged within 2% while the ring node keeps the 0.2% test.
The fine pass starts ten codes below the coarse plateau, because the coarse
staircase trails by several codes.

With a later regulator the fine pass at 20 ns a code broke the ff plateau
into pieces (codes 13 to 15, 17 to 20, 22 and 24). Where three or more trim
bits change at once (codes 16, 20 and 24) `vreg` dipped by 35 to 55 mV and
had not recovered within the 10 ns that were judged. Each code is now held
for 30 ns.
