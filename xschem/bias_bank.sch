v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p_VDD lab=VDD text_size_0=0.27}
C {iopin.sym} -300 960 0 1 {name=p_VSS lab=VSS text_size_0=0.27}
C {iopin.sym} -300 440 0 1 {name=p_IBIAS lab=IBIAS text_size_0=0.27}
C {iopin.sym} 1300 815 0 0 {name=p_VBN lab=VBN text_size_0=0.27}
C {iopin.sym} 1300 700 0 0 {name=p_VBNC lab=VBNC text_size_0=0.27}
C {iopin.sym} 1300 270 0 0 {name=p_VBLC lab=VBLC text_size_0=0.27}
C {iopin.sym} 1300 655 0 0 {name=p_VBP lab=VBP text_size_0=0.27}
C {iopin.sym} 1300 215 0 0 {name=p_VBPC lab=VBPC text_size_0=0.27}
C {iopin.sym} 1300 500 0 0 {name=p_VBP2 lab=VBP2 text_size_0=0.27}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RI0
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} 0 590 0 0 {name=RN0
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RN1
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/nfet_01v8.sym} 20 760 0 1 {name=MNC0[1:0]
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/nfet_01v8.sym} 20 870 0 1 {name=MNL0[1:0]
L=2
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/nfet_01v8.sym} 360 760 0 0 {name=MNC1
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/nfet_01v8.sym} 360 870 0 0 {name=MNL1
L=2
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 170 0 0 {name=MPC0
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_5=0 text_size_8=0}
C {sky130_fd_pr/res_high_po.sym} 380 260 0 0 {name=RP0
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} 380 330 0 0 {name=RP1
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 380 400 0 0 {name=RP2
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 380 470 0 0 {name=RP3
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 380 540 0 0 {name=RP4
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 380 610 0 0 {name=RP5
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/pfet_01v8.sym} 360 70 0 0 {name=MPL0
L=6
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/nfet_01v8.sym} 680 760 0 0 {name=MNC2
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/nfet_01v8.sym} 680 870 0 0 {name=MNL2
L=2
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/pfet_01v8.sym} 680 70 0 0 {name=MP2
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 170 0 0 {name=MPC3
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_5=0 text_size_8=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 70 0 0 {name=MPL3
L=6
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {sky130_fd_pr/res_high_po.sym} 1020 330 0 0 {name=RL0
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} 1020 400 0 0 {name=RL1
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 890 0 0 {name=MLD
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
text_size_1=0 text_size_2=0 text_size_3=0 text_size_4=0 text_size_7=0}
C {lab_pin.sym} 0 625.0 0 1 {name=l1 sig_type=std_logic lab=RN_1 text_size_0=0.18}
C {lab_pin.sym} -20 660 0 0 {name=l2 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 0 800 0 1 {name=l3 sig_type=std_logic lab=NX0 text_size_0=0.25}
C {lab_pin.sym} 380 120 0 0 {name=l4 sig_type=std_logic lab=PX0 text_size_0=0.25}
C {lab_pin.sym} 340 70 0 0 {name=l5 sig_type=std_logic lab=VBP text_size_0=0.25}
C {lab_pin.sym} 380 295.0 0 1 {name=l6 sig_type=std_logic lab=RP_1 text_size_0=0.18}
C {lab_pin.sym} 380 365.0 0 1 {name=l7 sig_type=std_logic lab=RP_2 text_size_0=0.18}
C {lab_pin.sym} 380 435.0 0 1 {name=l8 sig_type=std_logic lab=RP_3 text_size_0=0.18}
C {lab_pin.sym} 380 505.0 0 1 {name=l9 sig_type=std_logic lab=RP_4 text_size_0=0.18}
C {lab_pin.sym} 380 575.0 0 1 {name=l10 sig_type=std_logic lab=RP_5 text_size_0=0.18}
C {lab_pin.sym} 360 260 0 0 {name=l11 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 380 800 0 0 {name=l12 sig_type=std_logic lab=NX1 text_size_0=0.25}
C {lab_pin.sym} 700 800 0 0 {name=l13 sig_type=std_logic lab=NX2 text_size_0=0.25}
C {lab_pin.sym} 1020 120 0 0 {name=l14 sig_type=std_logic lab=PX3 text_size_0=0.25}
C {lab_pin.sym} 980 70 0 0 {name=l15 sig_type=std_logic lab=VBP text_size_0=0.25}
C {lab_pin.sym} 1020 365.0 0 1 {name=l16 sig_type=std_logic lab=RL_1 text_size_0=0.18}
C {lab_pin.sym} 1000 330 0 0 {name=l17 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1020 600 0 0 {name=l18 sig_type=std_logic lab=LD text_size_0=0.25}
C {lab_pin.sym} 0 760 0 0 {name=l19 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 0 870 0 0 {name=l20 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 380 760 0 1 {name=l21 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 380 870 0 1 {name=l22 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 380 170 0 1 {name=l23 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 380 70 0 1 {name=l24 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 700 760 0 1 {name=l25 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 700 870 0 1 {name=l26 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 700 70 0 1 {name=l27 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1020 170 0 1 {name=l28 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1020 70 0 1 {name=l29 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1020 890 0 1 {name=l30 sig_type=std_logic lab=VSS text_size_0=0.2}
N -300 440 0 440 {lab=IBIAS}
N 0 440 0 490 {lab=IBIAS}
N 1020 430 1020 845 {lab=LD}
N 1020 845 1020 860 {lab=LD}
N 960 845 1020 845 {lab=LD}
N 960 890 960 845 {lab=LD}
N 980 890 960 890 {lab=LD}
N 0 790 0 840 {lab=NX0}
N 380 790 380 840 {lab=NX1}
N 700 790 700 840 {lab=NX2}
N 380 100 380 140 {lab=PX0}
N 1020 100 1020 140 {lab=PX3}
N 1020 360 1020 370 {lab=RL_1}
N 0 620 0 630 {lab=RN_1}
N 380 290 380 300 {lab=RP_1}
N 380 360 380 370 {lab=RP_2}
N 380 430 380 440 {lab=RP_3}
N 380 500 380 510 {lab=RP_4}
N 380 570 380 580 {lab=RP_5}
N 1020 200 1020 270 {lab=VBLC}
N 1020 270 1020 300 {lab=VBLC}
N 1020 270 1300 270 {lab=VBLC}
N 0 690 0 710 {lab=VBN}
N 0 710 0 730 {lab=VBN}
N 0 710 100 710 {lab=VBN}
N 100 710 100 815 {lab=VBN}
N 100 815 320 815 {lab=VBN}
N 320 815 320 870 {lab=VBN}
N 320 815 640 815 {lab=VBN}
N 320 870 340 870 {lab=VBN}
N 640 815 1300 815 {lab=VBN}
N 640 815 640 870 {lab=VBN}
N 640 870 660 870 {lab=VBN}
N 80 815 100 815 {lab=VBN}
N 80 815 80 870 {lab=VBN}
N 80 870 40 870 {lab=VBN}
N 0 550 0 555 {lab=VBNC}
N 0 555 0 560 {lab=VBNC}
N 0 555 110 555 {lab=VBNC}
N 110 555 110 700 {lab=VBNC}
N 110 700 320 700 {lab=VBNC}
N 320 700 320 760 {lab=VBNC}
N 320 700 640 700 {lab=VBNC}
N 320 760 340 760 {lab=VBNC}
N 640 700 1300 700 {lab=VBNC}
N 640 700 640 760 {lab=VBNC}
N 640 760 660 760 {lab=VBNC}
N 80 700 110 700 {lab=VBNC}
N 80 700 80 760 {lab=VBNC}
N 80 760 40 760 {lab=VBNC}
N 380 640 380 655 {lab=VBP}
N 380 655 1300 655 {lab=VBP}
N 380 655 380 730 {lab=VBP}
N 640 120 700 120 {lab=VBP2}
N 640 70 640 120 {lab=VBP2}
N 660 70 640 70 {lab=VBP2}
N 700 100 700 120 {lab=VBP2}
N 700 120 700 500 {lab=VBP2}
N 700 500 1300 500 {lab=VBP2}
N 700 500 700 730 {lab=VBP2}
N 320 170 320 215 {lab=VBPC}
N 320 215 380 215 {lab=VBPC}
N 340 170 320 170 {lab=VBPC}
N 380 200 380 215 {lab=VBPC}
N 380 215 380 230 {lab=VBPC}
N 380 215 980 215 {lab=VBPC}
N 980 170 980 215 {lab=VBPC}
N 980 215 1300 215 {lab=VBPC}
N -300 0 380 0 {lab=VDD}
N 1020 0 1300 0 {lab=VDD}
N 1020 40 1020 0 {lab=VDD}
N 380 0 700 0 {lab=VDD}
N 380 40 380 0 {lab=VDD}
N 700 0 1020 0 {lab=VDD}
N 700 40 700 0 {lab=VDD}
N -20 520 -20 660 {lab=VSS}
N -300 960 0 960 {lab=VSS}
N 0 900 0 960 {lab=VSS}
N 0 960 380 960 {lab=VSS}
N 1000 330 1000 400 {lab=VSS}
N 1020 920 1020 960 {lab=VSS}
N 1020 960 1300 960 {lab=VSS}
N 360 260 360 610 {lab=VSS}
N 380 900 380 960 {lab=VSS}
N 380 960 700 960 {lab=VSS}
N 700 900 700 960 {lab=VSS}
N 700 960 1020 960 {lab=VSS}
T {bias_bank} -300 -60 0 0 0.4 0.4 {}
T {pin isolation, filters pad
noise off VBNC} -40 505 0 1 0.2 0.2 {layer=14}
T {23k, 0.23 V sets the
lower-device V_DS} -40 570 0 1 0.2 0.2 {layer=14}
T {unit as RN0} -40 630 0 1 0.2 0.2 {layer=14}
T {unit cascode, same as every NMOS
cascode unit} -10 790 0 1 0.2 0.2 {layer=14}
T {unit 5 uA, Vdsat 0.06-0.09 V for
tail headroom} -10 900 0 1 0.2 0.2 {layer=14}
T {op-amp source unit, VBP 0.3 V at
ss_cold} 390 100 0 0 0.2 0.2 {layer=14}
T {same cascode as the op-amp,
gate well above ground} 490 151 0 0 0.2 0.2 {layer=14}
T {68k, 0.34 V} 490 232 0 0 0.2 0.2 {layer=14}
T {RP1 to RP5:
unit as RP0} 440 530 0 0 0.2 0.2 {layer=14}
T {unit cascode} 390 790 0 0 0.2 0.2 {layer=14}
T {unit} 390 900 0 0 0.2 0.2 {layer=14}
T {stage-2 unit, low Vdsat for output
swing} 710 100 0 0 0.2 0.2 {layer=14}
T {unit cascode} 710 790 0 0 0.2 0.2 {layer=14}
T {unit} 710 900 0 0 0.2 0.2 {layer=14}
T {unit 5 uA} 1030 100 0 0 0.2 0.2 {layer=14}
T {unit cascode} 1120 151 0 0 0.2 0.2 {layer=14}
T {23k, 0.11 V above the diode} 1125 340 0 0 0.2 0.2 {layer=14}
T {unit as RL0} 1125 410 0 0 0.2 0.2 {layer=14}
T {op-amp load unit} 1030 920 0 0 0.2 0.2 {layer=14}
