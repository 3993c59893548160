v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -380 -160 0 1 {name=p_VDD lab=VDD text_size_0=0.27}
C {iopin.sym} -380 240 0 1 {name=p_VSS lab=VSS text_size_0=0.27}
C {iopin.sym} -380 340 0 1 {name=p_ENB lab=ENB text_size_0=0.27}
C {iopin.sym} -380 170 0 1 {name=p_S1 lab=S1 text_size_0=0.27}
C {iopin.sym} 300 0 0 0 {name=p_OUT lab=OUT text_size_0=0.27}
C {iopin.sym} -380 -90 0 1 {name=p_VBP2 lab=VBP2 text_size_0=0.27}
C {sky130_fd_pr/nfet_01v8.sym} 40 170 0 0 {name=MN[3:0]
L=0.5
W=5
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
C {sky130_fd_pr/pfet_01v8.sym} 40 -90 0 0 {name=MP[15:0]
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
C {sky130_fd_pr/nfet_01v8.sym} -280 340 0 0 {name=MK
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
C {sky130_fd_pr/res_high_po.sym} -160 130 2 1 {name=RZ
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 30 2 1 {name=CC
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X
text_size_0=0 text_size_1=0 text_size_2=0}
C {lab_pin.sym} -160 70 0 0 {name=l1 sig_type=std_logic lab=Z text_size_0=0.25}
C {lab_pin.sym} -260 310 0 1 {name=l2 sig_type=std_logic lab=S1 text_size_0=0.25}
C {lab_pin.sym} -260 370 0 1 {name=l3 sig_type=std_logic lab=VSS text_size_0=0.25}
C {lab_pin.sym} -260 340 0 1 {name=l4 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 60 170 0 1 {name=l5 sig_type=std_logic lab=VSS text_size_0=0.2}
C {lab_pin.sym} 60 -90 0 1 {name=l6 sig_type=std_logic lab=VDD text_size_0=0.2}
C {lab_pin.sym} -180 130 0 0 {name=l7 sig_type=std_logic lab=VSS text_size_0=0.2}
N -380 340 -300 340 {lab=ENB}
N -160 0 60 0 {lab=OUT}
N 60 -60 60 0 {lab=OUT}
N 60 0 300 0 {lab=OUT}
N 60 0 60 140 {lab=OUT}
N -160 160 -160 170 {lab=S1}
N -160 170 20 170 {lab=S1}
N -380 170 -160 170 {lab=S1}
N -380 -90 20 -90 {lab=VBP2}
N -380 -160 60 -160 {lab=VDD}
N 60 -120 60 -160 {lab=VDD}
N 60 -160 300 -160 {lab=VDD}
N -380 240 60 240 {lab=VSS}
N 60 200 60 240 {lab=VSS}
N 60 240 300 240 {lab=VSS}
N -160 60 -160 100 {lab=Z}
T {ota_stage2} -380 -230 0 0 0.4 0.4 {}
T {2.1 pF with 0.1 pF of
drawn overlap, sets GBW at
ss_hot} -190 25 0 1 0.2 0.2 {layer=14}
T {7.0k, LHP zero below GBW
at ss with low R, 1/gm2 is
1.1k} -190 90 0 1 0.2 0.2 {layer=14}
T {bank's stage-2 unit, Vdsat under
0.14 V} 70 -60 0 0 0.2 0.2 {layer=14}
T {20 uA each, gm/ID 12} 70 200 0 0 0.2 0.2 {layer=14}
T {short drain, 1 fF on S1} -250 370 0 0 0.2 0.2 {layer=14}
