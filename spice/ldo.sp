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
* vreg = vref * (1 + (rtop + switched segments) / rbot). Bit k adds 2^k * 292 ohm when it is
* high, so every code is one step of vref * ru / rbot, 7.3 mV at tt. The step is small and the
* range narrow because vref follows the ring's speed, and the top code must stay below the
* vreg at which the ff ring locks at two thirds of its input. The segments sit just above fb
* with the LSB lowest, so every switch stays below 1 V. The two upper switches get a pfet
* beside the nfet because their source comes closest to vreg. Each segment is longer by its
* switch's typical on-resistance, which comes back with the bit low.
xrtop vreg n6 vss sky130_fd_pr__res_high_po w=1.41 l=52.03 ; sets code 0 at 0.915 V
xrs5 n6 n5 vss sky130_fd_pr__res_high_po w=1.41 l=39.39 ; bit 5, 9331 ohm and the switch
xsw5 n6 trimb5 n5 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; widest, its source reaches 0.85 V
xswp5 n6 trim5 n5 vsw sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; helps the nfet near 1 V, well on the filtered supply
xrs4 n5 n4 vss sky130_fd_pr__res_high_po w=1.41 l=19.17 ; bit 4, 4666 ohm and the switch
xsw4 n5 trimb4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; wider, its source reaches 0.7 V
xswp4 n5 trim4 n4 vsw sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; helps the nfet near 1 V, well on the filtered supply
xrs3 n4 n3 vss sky130_fd_pr__res_high_po w=1.41 l=9.21 ; bit 3, 2333 ohm and the switch
xsw3 n4 trimb3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs2 n3 n2 vss sky130_fd_pr__res_high_po w=1.41 l=4.13 ; bit 2, 1166 ohm and the switch
xsw2 n3 trimb2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs1 n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=1.60 ; bit 1, 583 ohm and the switch
xsw1 n2 trimb1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Bit 0 is two resistors in parallel, because a single one would be shorter than its heads.
xrs0a n1 fb vss sky130_fd_pr__res_high_po w=1.41 l=1.86 ; bit 0, 292 ohm and the switch
xrs0b n1 fb vss sky130_fd_pr__res_high_po w=1.41 l=1.86
xsw0 n1 trimb0 fb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; shorts the segment with the bit low
xrbot fb vss vss sky130_fd_pr__res_high_po w=1.41 l=103.01 ; 24 k, sets the ladder current to vref / rbot

* CHARGE CANCELLATION
* A switch that opens dumps its channel charge into the ladder's low end. At every rising
* LSB this pulled fb down by 0.17 V and left vreg 30 to 40 mV high at the end of a 30 ns
* code at ff. Each switch has a dummy at its lower node, driven in antiphase. The dummies of bits 0 to 3 are as wide as
* their switches, and those of bits 4 and 5 half as wide, because their pfet partners already
* return part of the charge.
xid0 trimd0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xipd0 trimd0 trimb0 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, on the filtered supply as the switch gates
xdum0 fb trimd0 fb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xid1 trimd1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipd1 trimd1 trimb1 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdum1 n1 trimd1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xid2 trimd2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipd2 trimd2 trimb2 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdum2 n2 trimd2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xid3 trimd3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipd3 trimd3 trimb3 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdum3 n3 trimd3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xid4 trimd4 trimb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipd4 trimd4 trimb4 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdum4 n4 trimd4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xid5 trimd5 trimb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipd5 trimd5 trimb5 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdum5 n5 trimd5 n5 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* WIRE LOADS
cwmir mir vss 5f
cwgate gate vss 20f
cwtail tail vss 5f
cwfb fb vss 10f
cwzc zc vss 50f
cwvreg vreg vss 200f
cwvsw vsw vss 5f
cwtrimb0 trimb0 vss 2f
cwtrimd0 trimd0 vss 2f
cwtrimb1 trimb1 vss 2f
cwtrimd1 trimd1 vss 2f
cwtrimb2 trimb2 vss 2f
cwtrimd2 trimd2 vss 2f
cwtrimb3 trimb3 vss 2f
cwtrimd3 trimd3 vss 2f
cwtrimb4 trimb4 vss 2f
cwtrimd4 trimd4 vss 2f
cwtrimb5 trimb5 vss 2f
cwtrimd5 trimd5 vss 2f
cwn1 n1 vss 2f
cwn2 n2 vss 2f
cwn3 n3 vss 2f
cwn4 n4 vss 2f
cwn5 n5 vss 2f
cwn6 n6 vss 2f
.ends ldo
