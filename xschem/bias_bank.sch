v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p_VDD lab=VDD text_size_0=0.27}
C {iopin.sym} -300 960 0 1 {name=p_VSS lab=VSS text_size_0=0.27}
C {iopin.sym} 1800 160 0 1 {name=p_EN lab=EN text_size_0=0.27}
C {iopin.sym} 2100 160 0 0 {name=p_ENB lab=ENB text_size_0=0.27}
C {iopin.sym} -300 440 0 1 {name=p_IBIAS lab=IBIAS text_size_0=0.27}
C {iopin.sym} 1300 815 0 0 {name=p_VBN lab=VBN text_size_0=0.27}
C {iopin.sym} 1300 700 0 0 {name=p_VBNC lab=VBNC text_size_0=0.27}
C {iopin.sym} 1700 500 0 0 {name=p_VBTC lab=VBTC text_size_0=0.27}
C {iopin.sym} 1300 270 0 0 {name=p_VBLC lab=VBLC text_size_0=0.27}
C {iopin.sym} 1300 655 0 0 {name=p_VBP lab=VBP text_size_0=0.27}
C {iopin.sym} 1300 215 0 0 {name=p_VBPC lab=VBPC text_size_0=0.27}
C {iopin.sym} 1300 500 0 0 {name=p_VBP2 lab=VBP2 text_size_0=0.27}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 380 0 0 {name=MSW
L=2
W=30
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
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RI0
W=0.69
L=23
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} 0 590 0 0 {name=RN0
W=0.69
L=14
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RN1
W=0.69
L=14
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/nfet_01v8.sym} 20 760 0 1 {name=MNC0[1:0]
L=1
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
L=8.5
W=34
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
L=8.5
W=34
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
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 70 0 0 {name=MPL4
L=8.5
W=34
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 170 0 0 {name=MPC4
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 760 0 0 {name=MTD
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 870 0 0 {name=MTB
L=2
W=3.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 70 0 0 {name=MEP
L=0.5
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 250 0 0 {name=MEN
L=0.5
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2170 70 0 0 {name=MBP
L=0.5
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2170 250 0 0 {name=MBN
L=0.5
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 870 0 0 {name=MKN0
L=0.5
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 870 0 0 {name=MKN1
L=0.5
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 870 0 0 {name=MKN2
L=0.5
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 870 0 0 {name=MKN3
L=0.5
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 70 0 0 {name=MKP0
L=0.5
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 70 0 0 {name=MKP1
L=0.5
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2700 70 0 0 {name=MKP2
L=0.5
W=1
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
C {lab_pin.sym} -130 350 0 1 {name=l1 sig_type=std_logic lab=IBIAS text_size_0=0.25}
C {lab_pin.sym} -130 410 0 1 {name=l2 sig_type=std_logic lab=IBS text_size_0=0.25}
C {lab_pin.sym} -170 380 0 0 {name=l3 sig_type=std_logic lab=ENB text_size_0=0.25}
C {lab_pin.sym} -130 380 0 1 {name=l4 sig_type=std_logic lab=IBIAS text_size_0=0.2}
C {lab_pin.sym} 0 490 0 1 {name=l5 sig_type=std_logic lab=IBS text_size_0=0.25}
C {lab_pin.sym} 0 625.0 0 1 {name=l6 sig_type=std_logic lab=RN_1 text_size_0=0.18}
C {lab_pin.sym} -20 660 0 0 {name=l7 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 0 800 0 1 {name=l8 sig_type=std_logic lab=NX0 text_size_0=0.25}
C {lab_pin.sym} 40 760 0 1 {name=l9 sig_type=std_logic lab=VBNC text_size_0=0.25}
C {lab_pin.sym} 380 120 0 0 {name=l10 sig_type=std_logic lab=PX0 text_size_0=0.25}
C {lab_pin.sym} 340 70 0 0 {name=l11 sig_type=std_logic lab=VBP text_size_0=0.25}
C {lab_pin.sym} 380 295.0 0 1 {name=l12 sig_type=std_logic lab=RP_1 text_size_0=0.18}
C {lab_pin.sym} 380 365.0 0 1 {name=l13 sig_type=std_logic lab=RP_2 text_size_0=0.18}
C {lab_pin.sym} 380 435.0 0 1 {name=l14 sig_type=std_logic lab=RP_3 text_size_0=0.18}
C {lab_pin.sym} 380 505.0 0 1 {name=l15 sig_type=std_logic lab=RP_4 text_size_0=0.18}
C {lab_pin.sym} 380 575.0 0 1 {name=l16 sig_type=std_logic lab=RP_5 text_size_0=0.18}
C {lab_pin.sym} 360 260 0 0 {name=l17 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 380 800 0 0 {name=l18 sig_type=std_logic lab=NX1 text_size_0=0.25}
C {lab_pin.sym} 700 800 0 0 {name=l19 sig_type=std_logic lab=NX2 text_size_0=0.25}
C {lab_pin.sym} 1020 120 0 0 {name=l20 sig_type=std_logic lab=PX3 text_size_0=0.25}
C {lab_pin.sym} 980 70 0 0 {name=l21 sig_type=std_logic lab=VBP text_size_0=0.25}
C {lab_pin.sym} 1020 365.0 0 1 {name=l22 sig_type=std_logic lab=RL_1 text_size_0=0.18}
C {lab_pin.sym} 1000 330 0 0 {name=l23 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1020 600 0 0 {name=l24 sig_type=std_logic lab=LD text_size_0=0.25}
C {lab_pin.sym} 1520 40 0 1 {name=l25 sig_type=std_logic lab=VDD text_size_0=0.25}
C {lab_pin.sym} 1520 70 0 1 {name=l26 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1480 70 0 0 {name=l27 sig_type=std_logic lab=VBP text_size_0=0.25}
C {lab_pin.sym} 1520 120 0 0 {name=l28 sig_type=std_logic lab=PX4 text_size_0=0.25}
C {lab_pin.sym} 1480 170 0 0 {name=l29 sig_type=std_logic lab=VBPC text_size_0=0.25}
C {lab_pin.sym} 1520 170 0 1 {name=l30 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1520 500 0 0 {name=l31 sig_type=std_logic lab=VBTC text_size_0=0.25}
C {lab_pin.sym} 1520 815 0 0 {name=l32 sig_type=std_logic lab=TB text_size_0=0.25}
C {lab_pin.sym} 1520 760 0 1 {name=l33 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1480 870 0 0 {name=l34 sig_type=std_logic lab=VBTC text_size_0=0.25}
C {lab_pin.sym} 1520 900 0 1 {name=l35 sig_type=std_logic lab=VSS text_size_0=0.25}
C {lab_pin.sym} 1520 870 0 1 {name=l36 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1920 40 0 1 {name=l37 sig_type=std_logic lab=VDD text_size_0=0.25}
C {lab_pin.sym} 1920 70 0 1 {name=l38 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1920 280 0 1 {name=l39 sig_type=std_logic lab=VSS text_size_0=0.25}
C {lab_pin.sym} 1920 250 0 1 {name=l40 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 2190 40 0 1 {name=l41 sig_type=std_logic lab=VDD text_size_0=0.25}
C {lab_pin.sym} 2190 70 0 1 {name=l42 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 2190 280 0 1 {name=l43 sig_type=std_logic lab=VSS text_size_0=0.25}
C {lab_pin.sym} 2190 250 0 1 {name=l44 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 2150 70 0 0 {name=l45 sig_type=std_logic lab=ENB text_size_0=0.25}
C {lab_pin.sym} 2150 250 0 0 {name=l46 sig_type=std_logic lab=ENB text_size_0=0.25}
C {lab_pin.sym} 2190 100 0 1 {name=l47 sig_type=std_logic lab=ENP text_size_0=0.25}
C {lab_pin.sym} 2320 840 0 1 {name=l48 sig_type=std_logic lab=VBN text_size_0=0.25}
C {lab_pin.sym} 2280 870 0 0 {name=l49 sig_type=std_logic lab=ENB text_size_0=0.25}
C {lab_pin.sym} 2320 900 0 1 {name=l50 sig_type=std_logic lab=VSS text_size_0=0.25}
C {lab_pin.sym} 2320 870 0 1 {name=l51 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 2520 840 0 1 {name=l52 sig_type=std_logic lab=VBNC text_size_0=0.25}
C {lab_pin.sym} 2480 870 0 0 {name=l53 sig_type=std_logic lab=ENB text_size_0=0.25}
C {lab_pin.sym} 2520 900 0 1 {name=l54 sig_type=std_logic lab=VSS text_size_0=0.25}
C {lab_pin.sym} 2520 870 0 1 {name=l55 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 2720 840 0 1 {name=l56 sig_type=std_logic lab=VBTC text_size_0=0.25}
C {lab_pin.sym} 2680 870 0 0 {name=l57 sig_type=std_logic lab=ENB text_size_0=0.25}
C {lab_pin.sym} 2720 900 0 1 {name=l58 sig_type=std_logic lab=VSS text_size_0=0.25}
C {lab_pin.sym} 2720 870 0 1 {name=l59 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 2920 840 0 1 {name=l60 sig_type=std_logic lab=VBLC text_size_0=0.25}
C {lab_pin.sym} 2880 870 0 0 {name=l61 sig_type=std_logic lab=ENB text_size_0=0.25}
C {lab_pin.sym} 2920 900 0 1 {name=l62 sig_type=std_logic lab=VSS text_size_0=0.25}
C {lab_pin.sym} 2920 870 0 1 {name=l63 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 2320 100 0 1 {name=l64 sig_type=std_logic lab=VBP text_size_0=0.25}
C {lab_pin.sym} 2280 70 0 0 {name=l65 sig_type=std_logic lab=ENP text_size_0=0.25}
C {lab_pin.sym} 2320 40 0 1 {name=l66 sig_type=std_logic lab=VDD text_size_0=0.25}
C {lab_pin.sym} 2320 70 0 1 {name=l67 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 2520 100 0 1 {name=l68 sig_type=std_logic lab=VBPC text_size_0=0.25}
C {lab_pin.sym} 2480 70 0 0 {name=l69 sig_type=std_logic lab=ENP text_size_0=0.25}
C {lab_pin.sym} 2520 40 0 1 {name=l70 sig_type=std_logic lab=VDD text_size_0=0.25}
C {lab_pin.sym} 2520 70 0 1 {name=l71 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 2720 100 0 1 {name=l72 sig_type=std_logic lab=VBP2 text_size_0=0.25}
C {lab_pin.sym} 2680 70 0 0 {name=l73 sig_type=std_logic lab=ENP text_size_0=0.25}
C {lab_pin.sym} 2720 40 0 1 {name=l74 sig_type=std_logic lab=VDD text_size_0=0.25}
C {lab_pin.sym} 2720 70 0 1 {name=l75 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 0 760 0 0 {name=l76 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 0 870 0 0 {name=l77 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 380 760 0 1 {name=l78 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 380 870 0 1 {name=l79 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 380 170 0 1 {name=l80 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 380 70 0 1 {name=l81 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 700 760 0 1 {name=l82 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 700 870 0 1 {name=l83 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 700 70 0 1 {name=l84 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1020 170 0 1 {name=l85 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1020 70 0 1 {name=l86 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} 1020 890 0 1 {name=l87 sig_type=std_logic lab=VSS text_size_0=0.2}
N 1800 160 1880 160 {lab=EN}
N 1880 160 1880 250 {lab=EN}
N 1880 70 1880 160 {lab=EN}
N 1920 100 1920 160 {lab=ENB}
N 1920 160 1920 220 {lab=ENB}
N 1920 160 2100 160 {lab=ENB}
N 2190 100 2190 220 {lab=ENP}
N -300 440 -200 440 {lab=IBIAS}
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
N 1520 100 1520 140 {lab=PX4}
N 1020 360 1020 370 {lab=RL_1}
N 0 620 0 630 {lab=RN_1}
N 380 290 380 300 {lab=RP_1}
N 380 360 380 370 {lab=RP_2}
N 380 430 380 440 {lab=RP_3}
N 380 500 380 510 {lab=RP_4}
N 380 570 380 580 {lab=RP_5}
N 1520 790 1520 840 {lab=TB}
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
N 1460 730 1460 760 {lab=VBTC}
N 1460 760 1480 760 {lab=VBTC}
N 1520 200 1520 500 {lab=VBTC}
N 1520 500 1520 730 {lab=VBTC}
N 1520 500 1700 500 {lab=VBTC}
N 1520 730 1460 730 {lab=VBTC}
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
T {32 mV drop at ss_cold, 8
nA off at ff_hot} -190 320 0 1 0.2 0.2 {layer=14}
T {pin isolation, filters pad
noise off VBNC} -40 505 0 1 0.2 0.2 {layer=14}
T {14k, 0.14 V puts the
sinks' V_DS near the
reference's} -40 570 0 1 0.2 0.2 {layer=14}
T {unit as RN0} -40 630 0 1 0.2 0.2 {layer=14}
T {tail cascode unit, on VBNC so
IBIAS never waits for VBTC} -10 790 0 1 0.2 0.2 {layer=14}
T {unit 5 uA, V_DS that of the sinks
under VBNC} -10 900 0 1 0.2 0.2 {layer=14}
T {op-amp source unit, VBP 0.3 V at
ss_cold} 390 100 0 0 0.2 0.2 {layer=14}
T {same cascode as the op-amp,
gate well above ground} 490 151 0 0 0.2 0.2 {layer=14}
T {68k, 0.34 V} 490 232 0 0 0.2 0.2 {layer=14}
T {RP1 to RP5:
unit as RP0} 440 530 0 0 0.2 0.2 {layer=14}
T {unit cascode, on VBNC so VBP never
waits for VBTC} 390 790 0 0 0.2 0.2 {layer=14}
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
T {unit 5 uA} 1530 100 0 0 0.2 0.2 {layer=14}
T {unit cascode} 1530 200 0 0 0.2 0.2 {layer=14}
T {tail cascode unit, as a diode} 1530 790 0 0 0.2 0.2 {layer=14}
T {triode, W/L 1.75 sets V_DS at 1.5
Vdsat} 1530 900 0 0 0.2 0.2 {layer=14}
T {as MEP} 2200 100 0 0 0.2 0.2 {layer=14}
T {as MEN} 2200 280 0 0 0.2 0.2 {layer=14}
T {EN inverter, L 0.5 um like every
logic pfet} 1930 100 0 0 0.2 0.2 {layer=14}
T {L as MEP keeps the threshold near
mid-supply} 1930 280 0 0 0.2 0.2 {layer=14}
T {clamp, pA off-leakage} 2330 900 0 0 0.2 0.2 {layer=14}
T {clamp} 2530 900 0 0 0.2 0.2 {layer=14}
T {clamp} 2730 900 0 0 0.2 0.2 {layer=14}
T {clamp} 2930 900 0 0 0.2 0.2 {layer=14}
T {clamp} 2330 100 0 0 0.2 0.2 {layer=14}
T {clamp} 2530 100 0 0 0.2 0.2 {layer=14}
T {clamp} 2730 100 0 0 0.2 0.2 {layer=14}
