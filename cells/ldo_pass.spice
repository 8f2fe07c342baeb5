* ldo_pass: pass device, replica taps and output capacitor

.subckt ldo_pass VIN VOUT G TAPD TAPB TAPA VSS TAPL FB G2 SEL SELB NB VLB

* pass device
* L = 0.18 um: at L = 0.15 um it leaks more than the divider current at ff, 85 C with the gate at VIN;
* W = 2400 um keeps the gate 0.61 V up at ss, -20 C, 1.6 V and 2 mA, so node I stays clear of its floor
XMP VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=2400 l=0.18 nf=160 ad=348 as=350.2 pd=2446.4 ps=2461.7

* replica taps
* 1:25 for the driver's adaptive current, drain on G
* lower ratios leave the follower pole on the crossover from 10 uA to 200 uA; the source
* resistor caps the follower current at 2 mA, which would otherwise lift its level shift and
* pin node I at ss, -20 C and 1.6 V; w = 1.41 um, l = 1.5 um (about 620 Ohm) lets enough through
* for the follower pole to hold the phase margin at ss, -20 C, 1.95 V and 2 mA with the stronger
* tail tap below and the amplifier's smaller pmos mirror; 1.0 kOhm left 42.3 deg there.
* Three quarters of the tap are switched out in the 5 mA range, where the follower then carries
* less than at 2 mA and node I sits at 0.189 V at sf, -20 C, 1.6 V and 5 mA; the whole tap left it
* at 0.166 V. The loop sees one segment at its crossover there, so the follower pole has room.
* The switch is 10/0.15 and 20/0.15: at 1/0.15 and 2/0.15 its resistance cost the 2 mA range
* 1.7 deg at ss, -20 C, 1.95 V and 2 mA (44.3 deg, now 45.3 deg)
XMRD TAPD G sd VIN sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMRDH taph G sd VIN sky130_fd_pr__pfet_01v8 w=72 l=0.18 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMTN TAPD SELB taph VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTP TAPD SEL taph VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRD VIN sd VSS sky130_fd_pr__res_high_po w=1.41 l=1.5
* 1:250 for the buffer's load-tracking sink
XMRB TAPB G VIN VIN sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.78 as=2.78 pd=19.78 ps=19.78
* 1:250 into the amplifier's tail: gm1 at 2 mA sets the loop gain at 100 kHz, and 1:333 left
* psrr_100k at 19.2 dB at sf, -20 C; 1:200 costs 5 deg of phase margin at ss, -20 C, 2 mA
XMRA TAPA G VIN VIN sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.78 as=2.78 pd=19.78 ps=19.78

* current-limit replica
* 1:320, half a finger of the pass device at its length; a 4.8 um replica fell in another width bin
* and read a quarter less than its width at ff, 85 C
* the cascode from FB holds the replica's drain at FB plus its source-gate voltage, 1.05 to 1.37 V
* over the corners at 2 mA, near VOUT, so in regulation the replica sees about the pass device's own
* drain voltage (5.3 to 7.6 uA at 2 mA); with its drain on the limit's diode (0.64 V) it read 1.8
* to 3 times more per mA in regulation than in a short, which left no room between 2 mA and 10 mA.
* In a short FB falls to VSS and the drain to about 0.9 V.
* The cascode is 2/0.35: at 1/0.35 it needed 0.95 V at ss, -20 C while the first segment carried a
* 100 Ohm overload alone (G2 still 0.25 V up on its link), which left the replica 60 mV across it,
* so the limit never tripped and the overload's release was a 12 mA load step (1.587 V); at 4/0.35
* the operating point at sf, -20 C, 1.6 V and 2 mA converged only by the transient fallback
XMRL dr G VIN VIN sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMLK TAPL FB dr dr sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second segment, for the 5 mA range
* buffer and limit taps at the first segment's ratios. The tail tap is 1:1000: at 1:250 the
* amplifier's output branch carried twice its 2 mA current at 5 mA, and with node I near 0.19 V its
* sink left the amplifier short of gain (psrr_1k 26.8 dB at sf, -20 C); 1:1000 keeps psrr_100k
* above 20 dB there
XMP2 VOUT G2 VIN VIN sky130_fd_pr__pfet_01v8 w=2400 l=0.18 nf=160 ad=348 as=350.2 pd=2446.4 ps=2461.7
XMRB2 TAPB G2 VIN VIN sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.78 as=2.78 pd=19.78 ps=19.78
XMRA2 TAPA G2 VIN VIN sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMRL2 dr2 G2 VIN VIN sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMLK2 TAPL FB dr2 dr2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* limit foldback, 5 mA range
* a third of the limit replicas' width, cascoded from VOUT, so it reads only once VOUT has fallen
* about a threshold below VIN. The limit then holds a fault at about three quarters of its
* regulation threshold (7.8 to 10.3 mA into 1 Ohm, against 10.4 to 13.0 mA), and the release
* starts from less current; at 1.2 V it stays off, so 5 mA keeps its margin to the limit
XMRLF dfold G VIN VIN sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRLF2 dfold G2 VIN VIN sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMLKF fsw VOUT dfold VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLKS TAPL SELB fsw VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* segment gate link
* G2 follows G through RLINK, about 13 MOhm, which with the segment's gate of about 4 pF puts a
* corner near 3 kHz, far below the crossover at every load: the loop sees one segment's gate and
* gm at the crossover, and both segments share G at dc. Smaller resistors put the doublet near
* the light-load crossover (10 uA: 28 deg at 270 kOhm, 43 deg at 4.5 MOhm). Joining is the RC move
* of G2 from VIN to G; in the 2 mA range and on leaving G2 is held at VIN directly, since a hold
* through RLINK let G2 trail VIN in a 1 us power-up ramp (20.06 us to settle at tt, no load).
* The switches on G2 are at L = 0.5 um: at 4/0.15 four of them leaked 16 nA at fs, 85 C, which
* stood G2 189 mV above G
XMLN G SEL link VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP G SELB link VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLH G2 holdg VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold ramp: SEL high lifts holdg at once, SEL low lets it fall at about 0.19 uA on 1 pF, so that on
* leaving the range the hold and the detector's reset turn on over some microseconds and the
* segment's current fades while the loop takes it up; pulled at once, the segment's half of a 2 mA
* load left as a 10 ns step and the output fell 76 to 130 mV
XMHU holdg SELB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS holdg SELB holds VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHI holds NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMHC holdg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRLINK link G2 VSS sky130_fd_pr__res_high_po w=0.35 l=13440

* release detector
* a load release lifts G faster than G2 can follow through RLINK, and the segment then held the
* output at VIN (5 mA to 10 uA in 2.5 us). Once G stands about 50 mV above G2 (the pair's 1:4
* ratio) the pmos stage lets nocut fall, and XMCUT2 and XMCUT3 tie G2 to G until they stand level,
* so both segments turn off together. The tie replaced a pull of G2 to VIN: after a 100 ns supply
* step at 2 mA that pull left G2 above a swinging G with the extracted core, the segment stayed
* off, and the output cycled by 1.1 to 1.4 V at tt, ss, sf and fs (the rejoin detector below did
* not end it); with the tie every corner settles. XMCUT3 closes only once tieb has fallen, some
* microseconds after SEL rises, because the detector's reset leaves nocut low and the tie then
* dumped G2's charge onto G as the range was entered (76 mV at tt, 2 mA); tieb rises with SEL low.
* The pair's low level follows G, so an inverter on cout switched at light load. With RANGE low
* cout is held at VIN and the tail is open.
* The mirror is lvt 4/1: with pfet_01v8 1/1 the G side stopped conducting once G came near VIN at
* ff, 85 C, and the cut let go with G2 still 0.25 V below G, so the segment held the output at
* 1.46 V after a release from 5 mA.
* 1 uA on nocut and XMCUT2 at 4/0.5 (0.125 uA and 1/0.5 before) cut the segment sooner after a
* fault, when the cut still pulled G2 to VIN: 1.396 V against 1.443 V after 1 Ohm at fs, 85 C.
* XMCUT2 leaks under 0.1 mV of G2 at fs, 85 C, 1.95 V. A 1:2 pair cut about 20 mV sooner after
* 100 Ohm, but the operating point at sf, -20 C, 1.6 V and 5 mA then failed to converge and fell
* back to a transient one with G2 0.45 V above G (loop bench, 43.2 deg)
XMCS tails NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT tailc holdg tails VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 cd1 G tailc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 cout G2 tailc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 cd1 cd1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 cout cd1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCR cout holdg VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC5 nocut cout VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC6 nocut NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCUT2 G2 nocut cutg VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCUT3 cutg tieb G VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tie enable: tieb falls at about 0.19 uA on 1 pF once SEL rises, about 8 us to cross the
* switch's threshold, and is pulled to VIN at once when SEL falls
XMTU tieb SEL VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS tieb SEL tis VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTI tis NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMTC tieb VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* rejoin detector
* the mirror of the release detector: once G2 stands about 50 mV above G (the pair's 4:1 ratio),
* the pmos stage lifts jon and closes a switch that puts about 1 MOhm beside RLINK, so a segment
* whose gate a supply edge or a cut has left well above G joins again in a few microseconds
* instead of tens. Without it G2 stood 0.2 to 0.3 V above G after a 100 ns supply step at 2 mA,
* and the loop, with the first segment alone on a quarter of the driver tap, fell into a
* relaxation cycle (ss, -20 C: 0.55 to 1.38 V for as long as VIN stayed high). Alone it ended that
* cycle on the schematic only; with the extracted core the tie above ends it. A current sink on
* G2 in place of the switch pulled G2 below G through RLINK at dc, and the operating point at
* ss, -20 C, 1.6 V and 2 mA then stopped with G2 near G plus the offset (37.9 deg); the switch
* only ever pulls G2 towards G, so G2 = G is its one rest point. Off with holdg, like the release
* detector; its tail is the only current it draws at rest
XMJS tailj NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJT tailjc holdg tailj VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ1 jd1 G tailjc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ2 jout G2 tailjc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ3 jd1 jd1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ4 jout jd1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ5 jon jout VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ6 jon NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJP G2 jon jr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRJ jr G VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* segment hold while the limit acts
* VLB (ldo_drv) falls once the limit's vl has risen, and the segment is held off, so the first
* segment alone carries the fault and alone must turn off when it is removed; the rejoin detector
* brings G2 back afterwards. With both segments at full drive a 100 Ohm overload released to
* 1.55 V at tt once the segment had joined, and 1.58 V after a 150 us overload on the cells
* without the rejoin detector, whose 20 us overload had seen the segment only partly joined
XMVH G2 VLB vhs VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the hold only in the 5 mA range, where XMLH does not already hold G2: ungated, it left the loop
* bench's operating point at ss, -20 C, 2 mA with RANGE low to ngspice's transient fallback. The
* ground, psrr and noise benches there still fall back (pending, operating_points)
XMVS vhs SELB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output capacitor, 100 pF
* four schematic blocks; the kit's generator draws at most 30 um a side, so a layout tiles them
XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111 l=111
XCO2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111 l=111
XCO3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111 l=111
XCO4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111 l=111

* wire loads
* G spans the pass array
cw_g G VSS 200f
cw_g2 G2 VSS 200f
cw_vout VOUT VSS 100f
.ends ldo_pass
