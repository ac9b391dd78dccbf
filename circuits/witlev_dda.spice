* witlev_dda: two-stage differential difference amplifier, OUT = REF + G (INP - INN)

.subckt witlev_dda VDD VSS INP INN REF OUT IB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF

* bias mirror
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA PTAT/R in; fingers of 8/4 are the mirror's unit

* signal pair, common tail, degenerated
* The pair's transconductance is about 1/(R + 1/gm), so the gain follows the
* load resistors of the detector and not the transistors.
XMTA ta IB VSS VSS sky130_fd_pr__nfet_01v8 W=128 L=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ 80 uA, 40 uA a side
XRA1 ta sa1 VSS sky130_fd_pr__res_high_po W=1 L=17 $ 5.5k: gm R near 5, and G sets the conversion with k
XRA2 ta sa2 VSS sky130_fd_pr__res_high_po W=1 L=17
XMA1 y INP sa1 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ weak inversion, 0.9 mS; lvt for headroom at 1.6 V
XMA2 x INN sa2 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* feedback pair, one tail from the reference
XMTB tb g1 VSS VSS sky130_fd_pr__nfet_01v8 W=26 L=2 nf=13 ad=3.48 as=4.06 pd=30.16 ps=35.18 $ 6.5 times XO1, about 52 uA
XMB1 y REF tb VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 0.19 V effective overdrive, curvature near 1% at tap 7
XMB2 x fb tb VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* constant-overdrive reference
* XO1 and XO2 carry equal currents with their gates held V0/2 apart, so the
* current is beta V0^2 / 2 in the detector's kind of device.
XO1 g1 g1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 8 uA; L=2 keeps the tail gates' pole above the loop
XO2 g2 g2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8 $ four units of XO1
XOP1 g1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ long, so the two branches match
XOP2 g2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* V0/2 between va and vb: a fixed share of REF less a PTAT/R share
* The share falls with temperature. A rising one left the
* conversion 2 dB apart from -20 C to 85 C.
XOR1 REF va VSS sky130_fd_pr__res_high_po W=1 L=84 $ puts va near 0.75 V, beside the gates of XO1 and XO2
XOR2 va vb VSS sky130_fd_pr__res_high_po W=1 L=54 $ about 100 mV of V0/2 at 27 C
XOR3 vb VSS VSS sky130_fd_pr__res_high_po W=1 L=160
XOMP pd IB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 7.5 uA PTAT/R
XOPD pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOPS vb pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ into vb: the share set from conversion.sp at -20 C and 85 C; a smaller share also carries less of the bias mismatch

* loop amplifier, holds g1 - g2 at va - vb
* Both pairs see about 100 mV and run compressed, so the share above was set
* by simulation rather than from va - vb alone. Its offset moves V0 and with it
* the gain, about 0.09 dB a millivolt at ss_hot, so the pairs and loads are
* sized for matching. Larger pairs put their gate capacitance on g1 and g2,
* inside the loop, and cost it phase margin at ss_hot.
XOPT od pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOTD od od VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=2 nf=8 ad=9.28 as=10.44 pd=73.3 ps=82.5 $ wide: the tails keep 0.1 V or more at ss_hot
XOTA ota od VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=2 nf=8 ad=9.28 as=10.44 pd=73.3 ps=82.5
XOTB otb od VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=2 nf=8 ad=9.28 as=10.44 pd=73.3 ps=82.5
XOQ1 om g1 ota VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: inputs at 0.6 to 0.8 V; 16 um2 against the offset
XOQ2 pg g2 ota VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOQ3 pg va otb VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOQ4 om vb otb VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOL1 om om VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 against the offset
XOL2 pg om VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOC pg VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF: crossover 1 to 3 MHz, 70 degrees or more

* mirror load
XMP1 x x VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 66 uA; wide enough that x stays above the signal pair at 1.6 V
XMP2 y x VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* output stage, three halves of a load
* Its sinks take the same mix of PTAT/R and reference current as the loads,
* so y sits at x at every corner. At 88 uA the drop from +2 dBm undershot by
* 25 mV at tt once comparator 0 joined the flash's load on OUT; at 99 uA the
* drop meets its row at every corner, where a larger nulling resistor or Miller
* capacitor traded tt against ff_cold or the hot corners.
XMP3 OUT y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=90 L=1 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ the loads' density at 99 uA; its gate is most of y's capacitance
XMT2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=4 nf=10 ad=13.92 as=16.7 pd=98.9 ps=118.7 $ three quarters of the signal pair's tail
XMT3 OUT g1 VSS VSS sky130_fd_pr__nfet_01v8 W=19.5 L=2 nf=13 ad=2.61 as=3.48 pd=21.48 ps=28.64 $ three quarters of the feedback pair's tail

* Miller compensation
XRZ y z VSS sky130_fd_pr__res_high_po W=1 L=60 $ 20k: zero near 60 MHz; 61 deg at ff_cold with comparator 0 on OUT, where 23k gave 59.6 deg, and less ringing back from the clip than 13k or 26k
XCC z OUT sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 0.13 pF: crossover 18 MHz at ss_hot to 36 MHz at ff_cold; 0.15 pF slowed the way back from the clip

* divider, k = 1/8
* The feedback pair sees at most 60 mV at tap 7; 3.3k units keep the pole at fb far out.
XRD1 OUT d1 VSS sky130_fd_pr__res_high_po W=1 L=10
XRD2 d1 d2 VSS sky130_fd_pr__res_high_po W=1 L=10
XRD3 d2 d3 VSS sky130_fd_pr__res_high_po W=1 L=10
XRD4 d3 d4 VSS sky130_fd_pr__res_high_po W=1 L=10
XRD5 d4 d5 VSS sky130_fd_pr__res_high_po W=1 L=10
XRD6 d5 d6 VSS sky130_fd_pr__res_high_po W=1 L=10
XRD7 d6 fb VSS sky130_fd_pr__res_high_po W=1 L=10
XRD8 fb REF VSS sky130_fd_pr__res_high_po W=1 L=10

* Miller node floor
* Above the range OUT would pull y far down, and winding y back up through its
* gate capacitance is most of the delay back from +2 dBm. This diode keeps y
* within about a threshold of OUT.
XYD OUT OUT y VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=0.15 nf=6 ad=5.22 as=6.96 pd=41.22 ps=55.68 $ short and wide for a low knee

* trim DAC, sign and magnitude into x and y
* Its unit follows the feedback pair's tail, so a step at OUT goes as
* I_B / gm_B, which the reference holds over the corners. The units hang on
* their own diode and not on g1, because their 3.7 pF of gate would sit inside
* the reference loop.
XDN dref g1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of XO1, half its current
XDR dref dref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=2 m=30 mult=30 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ 30 units: a unit is about 0.27% of I_B, 4.1 mV at OUT at tt

* binary units, every one a copy of the diode's unit
* The kit shifts a corner's threshold by an amount that goes with each
* device's own width, so bits drawn as one wide device drifted 4% from binary
* at ss_hot. Copies made with m share one mismatch draw, and mult scales it to
* the bit's area.
XDU5 unit5 dref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=2 m=32 mult=32 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ 32 units
XDU4 unit4 dref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=2 m=16 mult=16 ad=0.145 as=0.29 pd=1.58 ps=3.16
XDU3 unit3 dref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=2 m=8 mult=8 ad=0.145 as=0.29 pd=1.58 ps=3.16
XDU2 unit2 dref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=2 m=4 mult=4 ad=0.145 as=0.29 pd=1.58 ps=3.16
XDU1 unit1 dref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=2 m=2 mult=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XDU0 unit0 dref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ 1/8 in two fingers: Vdsat 0.2 V, still 0.23 V in hand at ff_hot
XDUH halfunit dref VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ twice as long, half a unit at the unit's width

* magnitude switches: a set bit into sum, a clear one dumped to VSS
* A dump switch's source floats a threshold above its grounded gate, so a
* dumped unit keeps 0.7 V or more across it and stays in saturation.
XDS5 unit5 trim5_b sum VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 5 carries up to 5.6 uA (ss_cold); lvt, so x at 0.8 V still passes
XDD5 unit5 TRIM5 VSS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS4 unit4 trim4_b sum VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit 4 and below carry 2.8 uA at most: near minimum
XDD4 unit4 TRIM4 VSS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDS3 unit3 trim3_b sum VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDD3 unit3 TRIM3 VSS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDS2 unit2 trim2_b sum VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDD2 unit2 TRIM2 VSS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDS1 unit1 trim1_b sum VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDD1 unit1 TRIM1 VSS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDS0 unit0 trim0_b sum VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDD0 unit0 TRIM0 VSS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sign: current into x raises OUT, into y lowers it
XDSX sum TRIM6 x VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 11 uA at code 63 (ss_cold)
XDSY sum trim6_b y VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half unit, against the sign while HALF is high
XDHS halfunit half_b halfsum VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.09 uA at most: near minimum
XDHD halfunit HALF VSS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDHY halfsum TRIM6 y VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDHX halfsum trim6_b x VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* complements for the switches
XDI6N trim6_b TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter; its load is two switch gates
XDI6P trim6_b TRIM6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDI5N trim5_b TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDI5P trim5_b TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDI4N trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDI4P trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDI3N trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDI3P trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDI2N trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDI2P trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDI1N trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDI1P trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDI0N trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDI0P trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDIHN half_b HALF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDIHP half_b HALF VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
CWX x VSS 5f
CWY y VSS 5f
CWO OUT VSS 20f
CWF fb VSS 5f

.ends witlev_dda
