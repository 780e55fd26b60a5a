# Pair oxide above its rating with ss transistors and low passives

At the crossing `ss_passives_low` (ss transistors, 1.71 V, 125 °C, low
passives) the `dco` bench on commit fcc5f5c read `oxide_max_v` = 1.985 V on
the cross-coupled pair (`xcore.xm1`) against 1.95 V, and as much on the
output buffer's pair (`signoff sim benches/crossings.toml dco --corner
ss_passives_low --samples 0`, schematic). With the output buffer's new
capacitive input divider that buffer's pair fell to 1.61 V, and the
cross-coupled pair still read 1.987 V.

Cause: the tank swings in proportion to the tail current, and the tail
mirrors `vbn`. The bias core is a beta multiplier, so its current goes as
1/R² and rises as the resistors fall. The DCO drew 8.76 mA there against
5.31 mA at ss, and the swing at 2.4 GHz was 1.683 V against 1.135 V. The tank
nodes rest at vdd and peaked at 2.68 V at band 31, while the tail fell to
0.63 V behind the on device in triode. The pair's Vgs (and Vgb, with the body
on the tail) set the figure. The coil's loss does not follow the passives,
so the tail current is the lever.

| Band 31, fine 0 | ss | `ss_passives_low` |
|---|---|---|
| DCO current (mA) | 5.34 | 8.76 |
| Swing, peak differential (V) | 1.162 | 1.916 |
| Tank nodes, lowest and highest (V) | 1.124 to 2.317 | 0.714 to 2.676 |
| Tail node, lowest and highest (V) | 0.896 to 1.139 | 0.629 to 1.039 |
| Pair, largest of Vgs, Vgd and Vgb (V) | 1.271 | 1.985 |

(Hand run of the `dco` bench's band deck at that setting, with the output
buffer of commit fcc5f5c, schematic.)

## Attempt 1, not taken

We tried the tail as an amplitude limit. A cascode over the mirror, with its
gate at 0.85 vdd from a `res_high_po` divider, was meant to leave saturation
once the tail node dipped at the peaks of a large swing. In the same hand run
the pair went from 1.985 to 1.908 V at band 31, and the output buffer's pair
from 1.985 to 1.981 V. The cascode raised the bottom of the swing (the
tank's lowest point went from 0.714 to 0.760 V) but not its top (2.676 to
2.671 V), and the top sets both oxides. At ss the same change took 4% off the
current and 2% off the swing at 2.4 GHz. It acted as a current cut at every
corner, so we did not keep it.

## Attempt 2, taken

The tail mirror `xm3` now sits on a triode NMOS (`xmd`, 60/0.15 µm, gate on
vdd) of about 20 Ω. Its on-resistance follows the transistors and not the
resistors, so the tail's current follows `vbn` less. A hand DC run of the
bias and the tail at each corner gave a rise of 48% from ss to
`ss_passives_low`, where the mirror alone rose by 69%. The mirror went from
445 to 960 µm to hold the current at ss, where the start-up margin is
smallest.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | `ss_passives_low` before | `ss_passives_low` after |
|---|---|---|---|---|---|---|---|---|
| `oxide_max_v` (V) | 1.654 | 1.660 | 1.566 | 1.572 | 1.736 | 1.751 | 1.987 | 1.785 |
| Pair oxide (V) | 1.299 | 1.390 | 1.279 | 1.288 | 1.333 | 1.512 | 1.987 | 1.785 |
| `amplitude_v`, at 2.4 GHz (V) | 1.085 | 1.210 | 1.135 | 1.157 | 1.072 | 1.295 | 1.683 | 1.500 |
| `amplitude_max_v` (V) | 1.225 | 1.323 | 1.174 | 1.186 | 1.298 | 1.482 | 1.918 | 1.725 |
| `current_ma` | 4.994 | 5.517 | 5.311 | 5.264 | 4.854 | 6.008 | 8.763 | 7.644 |
| `startup_margin` | 2.47 | 2.59 | 2.12 | 2.11 | 3.21 | 3.46 | 3.23 | 3.05 |
| `fine_step_khz` | 238.7 | 243.6 | 199.2 | 209.7 | 282.7 | 273.5 | 206.3 | 252.6 |
| `fine_span_steps` | 1.753 | 1.795 | 1.447 | 1.519 | 2.088 | 2.000 | 1.572 | 1.864 |
| `fmax_ghz` | 2.6208 | 2.6111 | 2.4871 | 2.4820 | 2.7634 | 2.7487 | 2.7071 | 2.7227 |

("Before" ran on a copy of the working tree with the mirror alone, "after"
on the tree itself, both with the same bias core and output buffer. The
runs are `signoff sim signoff/pecsamp.toml dco --corner CORNER` and `signoff
sim benches/crossings.toml dco --corner ss_passives_low --samples 0`,
schematic.)

Every `dco` row is met at tt, ss and ff, and `dco_oxide` is met at
`ss_passives_low` with 0.165 V to spare. The swing at ss holds within 2%.
The cost is at tt and ff. There the mirror alone ran below its ss current,
because the beta multiplier gives less current where mobility is high, and
the triode device does not follow mobility. The DCO takes 0.94 mW more at tt
(9.93 mW) and 2.2 mW more at ff, and the swing rises by 11.5% at tt and by
21% at ff. In the noise bench at tt (`signoff sim signoff/pecsamp.toml noise
--corner tt`, schematic and estimate) the DCO's phase noise at 1 MHz went
from −103.2 to −105.0 dBc/Hz. The bench stops on the new tank with "the kicks
leave 144 degrees of the cycle unsampled", because at band 15, fine 64 it
runs at 2.359 GHz, and kicks 6.618 cycles of 2.4 GHz apart then fall 6.505
cycles apart. The second figure comes from a copy of the tree with the kick
spacing set to 6.618 cycles of 2.359 GHz.

The bench reads its windows before the swing has settled (`dco-settle`). A
hand run at band 31 with a 6 ns settle in place of 1 ns read 1.815 V on the
pair where the bench's settle read 1.785 V, so the settled figure also stays
below 1.95 V. With the mirror alone the same two runs read 2.023 and 1.987 V
(hand runs of the band deck with the cells of the working tree, schematic).
