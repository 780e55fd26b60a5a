.subckt ldo vdd vss en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg

* ERROR AMPLIFIER
* Native input pair, because vref near 0.6 V leaves no headroom for the tail under a regular pair.
* The load is wide so that the mirror's diode sits near the gate voltage, which keeps the
* systematic offset small.
xtail tail vbn tsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA from vbn
xten tsw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide so the switch takes little headroom
xina mir fb tail vss sky130_fd_pr__nfet_05v0_nvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; long native for output resistance
xinb gate vref tail vss sky130_fd_pr__nfet_05v0_nvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as xina
xld1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; long for gain, Vsg close to the pass device
xld2 gate mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as xld1

* PASS DEVICE
* At L = 0.5 um the ff device at 125 C carried the ladder's whole current with its gate within
* 0.1 V of vdd, where the amplifier's load leaves saturation, so the unloaded regulator lost its
* gain. L = 1 um raises its threshold and costs about 30 mV of dropout at ss.
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 ; 0.3 mA at 0.2 V dropout, long for low leakage when hot
xoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the pass device off with en low

* COMPENSATION
* The gate pole is dominant. Its capacitor goes to vdd rather than vss so that the gate
* follows supply ripple above the loop's bandwidth. Most of the output capacitor sits behind
* xrz, whose zero cancels the output pole, and the rest stays on vreg for the ring's pulses.
xcg gate vdd sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36 ; 2.5 pF, sets the crossover near 2.2 MHz stopped and 6.7 MHz running at tt
xcz1 zc vss sky130_fd_pr__cap_mim_m3_1 w=106.07 l=106.07 ; 22.5 pF
xcz2 zc vss sky130_fd_pr__cap_mim_m3_1 w=106.07 l=106.07 ; 22.5 pF
xcz3 zc vss sky130_fd_pr__cap_mim_m3_1 w=106.07 l=106.07 ; 22.5 pF
xcz4 zc vss sky130_fd_pr__cap_mim_m3_1 w=106.07 l=106.07 ; 22.5 pF
xrz vreg zc vss sky130_fd_pr__res_high_po w=1.41 l=5.31 ; 1.5 k, zero near 1 MHz
xchf vreg vss sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73 ; 3 pF, small to keep the third pole above the crossover

* TRIM INVERTERS
* The inverters run from a filtered copy of vdd. The ladder switches carry the ladder current,
* and supply ripple on their gates would move their on-resistance and so vreg.
xrsw vdd vsw vss sky130_fd_pr__res_high_po w=0.35 l=501.6 ; 500 k, no DC current
xcsw vsw vss sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71 ; 10 pF, pole near 32 kHz
xip0 trimb0 trim0 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, twice the nfet
xin0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xip1 trimb1 trim1 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, twice the nfet
xin1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xip2 trimb2 trim2 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, twice the nfet
xin2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xip3 trimb3 trim3 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, twice the nfet
xin3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xip4 trimb4 trim4 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, twice the nfet
xin4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xip5 trimb5 trim5 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, twice the nfet
xin5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum

* FEEDBACK LADDER
* vreg = vref * (1 + (rtop + switched segments) / rbot). Bit k adds 2^k * 500 ohm when it is
* high, so every code is one step of vref * ru / rbot. The segments sit just above fb with
* the LSB lowest, so every switch stays below 1 V. The two upper switches get a pfet beside
* the nfet because their source reaches 1 V. Each segment is longer by its switch's typical
* on-resistance, which comes back with the bit low.
xrtop vreg n6 vss sky130_fd_pr__res_high_po w=1.41 l=32.0 ; sets code 0 at 0.80 V
xrs5 n6 n5 vss sky130_fd_pr__res_high_po w=1.41 l=68.35 ; bit 5, 16000 ohm and the switch
xsw5 n6 trimb5 n5 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; widest, its source reaches 1 V
xswp5 n6 trim5 n5 vsw sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; helps the nfet near 1 V, well on the filtered supply
xrs4 n5 n4 vss sky130_fd_pr__res_high_po w=1.41 l=33.65 ; bit 4, 8000 ohm and the switch
xsw4 n5 trimb4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; wider, its source reaches 0.8 V
xswp4 n5 trim4 n4 vsw sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; helps the nfet near 1 V, well on the filtered supply
xrs3 n4 n3 vss sky130_fd_pr__res_high_po w=1.41 l=16.45 ; bit 3, 4000 ohm and the switch
xsw3 n4 trimb3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs2 n3 n2 vss sky130_fd_pr__res_high_po w=1.41 l=7.75 ; bit 2, 2000 ohm and the switch
xsw2 n3 trimb2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs1 n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.41 ; bit 1, 1000 ohm and the switch
xsw1 n2 trimb1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs0 n1 fb vss sky130_fd_pr__res_high_po w=1.41 l=1.23 ; bit 0, 500 ohm and the switch
xsw0 n1 trimb0 fb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; shorts the segment with the bit low
xrbot fb vss vss sky130_fd_pr__res_high_po w=1.41 l=103.01 ; 24 k, sets the ladder current to vref / rbot

* WIRE LOADS
cwmir mir vss 5f
cwgate gate vss 20f
cwtail tail vss 5f
cwfb fb vss 10f
cwzc zc vss 50f
cwvreg vreg vss 200f
cwvsw vsw vss 5f
.ends ldo
