.subckt ota inp inn outp outn vcm boost nbias ncas pbias stage1p stage1n kick vdd vss
* stage1p, stage1n and kick are pins only so that the benches can probe them in the drawn core
* The m copies of a device share one mismatch draw, and mult = m scales it to their total gate area.
* The output common mode sits where the CMFB makes up the current error between the tail, the
* loads and their reference, and 35 uS of CM transconductance turns each 0.1 uA of it into 3 mV.
* Every mirror device in that balance is therefore drawn from a large unit: NMOS 12/5 at 5 uA,
* PMOS 9/6 at 4 uA and CMFB PMOS 3/4 at 2 uA. The tail's 0.19 V at ss_cold holds the NMOS at
* gm/ID 14, and the loads' 0.46 V of VSD at ff_hot holds the PMOS at 6.
* INPUT PAIR
XM1P stage1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 m=2 mult=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; 20 uA at gm/ID 17, 42 um2 a side for offset and flicker
XM1N stage1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 m=2 mult=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; as XM1P
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 m=8 mult=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 40 uA, eight NMOS units

* LOAD REFERENCE
* The 40 uA branch that sets pbias sits here, beside the tail and the loads that it must match.
XMN1 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 m=8 mult=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 40 uA, as XMT
XMN1C pbias vcm pmirror vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; gate on vcm, holds XMN1 at the tail's drain voltage
XMP1 pshift pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=6 m=10 mult=10 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; ten PMOS units

* XRP1 gives XMP1 the loads' VSD, which is the second stage's VSG. At fs with 85 C the loads sit only
* 57 mV above their vdsat, so a diode with another VSD sets them another current there, and the
* output common mode moves (-35.8 mV at fs, 1.62 V, 85 C with the former 2 x 2.6 um, schematic op).
* The matching drop is 0.21 to 0.23 V at the fast hot corners and 0.14 V at ss_cold, where the
* loads have 0.6 V to spare, while res_high_po spans 0.91 to 1.17 of its typical value over res
* low and high and temperature; so one length can only centre the error: 0.22 V at tt here and
* 0.17 V in XRDA/B leave -5.1 to +5.5 mV at the crossings (schematic op, nominal). The kit's model
* adds a head at each end of every instance (963 ohm at w 0.35, tt), so each is written as the two
* segments that layout/core.py draws.
XRP1A pshift pshift_mid vss sky130_fd_pr__res_high_po w=0.35 l=1.77  ; 2.72 kohm at tt with its heads, half of the 0.22 V at 40 uA
XRP1B pshift_mid pbias vss sky130_fd_pr__res_high_po w=0.35 l=1.77  ; as XRP1A

* FIRST-STAGE LOADS
* no cascode, because the loads' 0.46 to 0.8 V of VSD leaves no room for one
XM3P stage1p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=6 m=4 mult=4 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; 16 uA, four PMOS units
XM3N stage1n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=6 m=4 mult=4 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; as XM3P
XM4P stage1p cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 4 uA at balance, two CMFB units
XM4N stage1n cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; as XM4P

* SECOND STAGE
XM5P outp stage1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6  ; 50 uA at gm/ID 9.8, gm2 490 uS, L 1 for gain
XM5N outn stage1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6  ; as XM5P
XM6P sinkp nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 50 uA, ten NMOS units
XM6N sinkn nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XM6P
XM7P outp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18  ; cascode at gm/ID 12
XM7N outn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18  ; as XM7P

* MILLER COMPENSATION
XRZP stage1p zerop vss sky130_fd_pr__res_high_po w=1 l=5.4  ; 2.1 kohm, near 1/gm2
XRZN stage1n zeron vss sky130_fd_pr__res_high_po w=1 l=5.4  ; as XRZP
XCCP zerop outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85  ; 1.80 pF, GBW 29 MHz at tt and 23 MHz at ss_hot
XCCN zeron outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85  ; as XCCP

* CBOOST
* boost high closes both switches and hangs 12 pF more on each Miller node. The open switch
* leaves the cap floating on the output, where it loads nothing but a junction.
XMIP boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; static inverter
XMIN boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; half of XMIP
XMBPP zerop boostb boostp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; carries the 0.8 to 1.5 V Miller node
XMBNP zerop boost boostp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; NMOS half of the cboost gate
XMBPN zeron boostb boostn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; as XMBPP
XMBNN zeron boost boostn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; as XMBNP
XCBP1 boostp outp sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; 1.49 pF, eight units make 12 pF, half of a 38.6 um square to keep within the generator's 30 um
XCBP2 boostp outp sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBP3 boostp outp sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBP4 boostp outp sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBP5 boostp outp sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBP6 boostp outp sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBP7 boostp outp sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBP8 boostp outp sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBN1 boostn outn sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBN2 boostn outn sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBN3 boostn outn sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBN4 boostn outn sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBN5 boostn outn sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBN6 boostn outn sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBN7 boostn outn sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1
XCBN8 boostn outn sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29  ; as XCBP1

* COMMON-MODE FEEDBACK
* The pair's half transconductance times the 0.4 mirror gives 35 uS of CM transconductance.
XRSP outp sense vss sky130_fd_pr__res_high_po w=0.35 l=300  ; 300 kohm
XRSN outn sense vss sky130_fd_pr__res_high_po w=0.35 l=300  ; as XRSP
XCSP outp sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14  ; 0.4 pF, against XMEA's gate keeps the divider flat through the CM crossover
XCSN outn sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14  ; as XCSP
XMEA cmfb sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; input pair's unit, 10 uA at gm/ID 17
XMEB cmref vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; matched to XMEA
XMET cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 20 uA, four NMOS units
XMDA cmfbshift cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 m=5 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 10 uA, five CMFB units
XMDB cmrefshift cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 m=5 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; keeps XMEB's drain at XMEA's

XRDA1 cmfbshift cmfb_mid vss sky130_fd_pr__res_high_po w=0.35 l=7.5  ; 8.4 kohm at tt with its heads, half of 0.17 V at 10 uA, drawn as XRP1
XRDA2 cmfb_mid cmfb vss sky130_fd_pr__res_high_po w=0.35 l=7.5  ; as XRDA1
XRDB1 cmrefshift cmref_mid vss sky130_fd_pr__res_high_po w=0.35 l=7.5  ; as XRDA1
XRDB2 cmref_mid cmref vss sky130_fd_pr__res_high_po w=0.35 l=7.5  ; as XRDA1

* START-UP
* With the pair's gates and the outputs at 0 V the loop holds itself dead. XMKP copies a fifth
* of the reference side's current against the 2.8 uA of XMKN, so kick rises once the output
* common mode is 35 to 50 mV below vcm and the pair has taken most of the CMFB tail. It then
* pulls both second-stage gates down until the outputs come up. A fixed threshold near 0.4 V
* would not leave the dead state, because the pair is still starved at that common mode.
* XCK makes kick a slow integrator. After a supply dropout or an early release the summing nodes
* can sit near 0.5 V with the pair starved; kick with its own few femtofarads then swung the
* outputs rail to rail with the CMFB at about 2 MHz (0.2 and 0.6 pF made the swing slower and
* larger). With 2 to 5 pF the start-up device holds the outputs 50 to 70 mV under vcm instead,
* until rst_n re-arms the hold, at every locked corner and fs_hot after a 10 us dropout to 0 V
* (not at sf_cold) and at all six in the early release (schematic, design review R33); some
* other dips still swing (make dips). It is an NMOS gate, in inversion whenever kick is high
* enough to act, in a quarter of a MIM's area.
XCK vss kick vss vss sky130_fd_pr__nfet_01v8 w=12 l=10 m=3 mult=3 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 2.8 pF above its threshold, 0.8 pF idle, three units
XMKP kick cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; one CMFB unit, 2 uA at balance
XMKN kick nbias vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=5 ad=1.943 as=1.943 pd=13.98 ps=13.98  ; 2.8 uA in saturation, 0.56 of an NMOS unit
XMSP stage1p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off with kick at 0.1 V, L 2 limits the kick
XMSN stage1n kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XMSP
.ends
