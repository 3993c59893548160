v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -660 830 0 1 {name=p_VSS lab=VSS text_size_0=0.27}
C {iopin.sym} -290 -40 0 1 {name=p_IN1 lab=IN1 text_size_0=0.27}
C {iopin.sym} 290 -40 0 0 {name=p_IN2 lab=IN2 text_size_0=0.27}
C {iopin.sym} -660 -40 0 1 {name=p_VREF lab=VREF text_size_0=0.27}
C {iopin.sym} -70 730 0 0 {name=p_SUMP lab=SUMP text_size_0=0.27}
C {iopin.sym} 70 730 0 1 {name=p_SUMN lab=SUMN text_size_0=0.27}
C {iopin.sym} 660 -40 0 0 {name=p_OUT lab=OUT text_size_0=0.27}
C {sky130_fd_pr/res_high_po.sym} -180 30 0 0 {name=RA0
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} -180 100 0 0 {name=RA1
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -180 170 0 0 {name=RA2
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -180 240 0 0 {name=RA3
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -180 310 0 0 {name=RA4
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -180 380 0 0 {name=RA5
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -180 450 0 0 {name=RA6
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -180 520 0 0 {name=RA7
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -180 590 0 0 {name=RA8
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -180 660 0 0 {name=RA9
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 660 2 1 {name=RB0
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} -400 590 2 1 {name=RB1
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 520 2 1 {name=RB2
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 450 2 1 {name=RB3
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 380 2 1 {name=RB4
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 310 2 1 {name=RB5
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 240 2 1 {name=RB6
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 170 2 1 {name=RB7
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 100 2 1 {name=RB8
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} -400 30 2 1 {name=RB9
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 30 0 1 {name=RC0
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} 180 100 0 1 {name=RC1
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 170 0 1 {name=RC2
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 240 0 1 {name=RC3
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 310 0 1 {name=RC4
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 380 0 1 {name=RC5
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 450 0 1 {name=RC6
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 520 0 1 {name=RC7
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 590 0 1 {name=RC8
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 180 660 0 1 {name=RC9
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 660 2 0 {name=RD0
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0}
C {sky130_fd_pr/res_high_po.sym} 400 590 2 0 {name=RD1
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 520 2 0 {name=RD2
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 450 2 0 {name=RD3
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 380 2 0 {name=RD4
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 310 2 0 {name=RD5
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 240 2 0 {name=RD6
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 170 2 0 {name=RD7
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 100 2 0 {name=RD8
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/res_high_po.sym} 400 30 2 0 {name=RD9
W=2.85
L=42.6
model=res_high_po
spiceprefix=X
mult=1
text_size_0=0 text_size_2=0 text_size_3=0 text_size_4=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 345 2 0 {name=CF
W=25
L=25
MF=1
model=cap_mim_m3_1
spiceprefix=X
text_size_0=0 text_size_1=0 text_size_2=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 345 2 1 {name=CP
W=25
L=25
MF=1
model=cap_mim_m3_1
spiceprefix=X
text_size_0=0 text_size_1=0 text_size_2=0}
C {lab_pin.sym} -180 65.0 0 1 {name=l1 sig_type=std_logic lab=RA_1 text_size_0=0.18}
C {lab_pin.sym} -180 135.0 0 1 {name=l2 sig_type=std_logic lab=RA_2 text_size_0=0.18}
C {lab_pin.sym} -180 205.0 0 1 {name=l3 sig_type=std_logic lab=RA_3 text_size_0=0.18}
C {lab_pin.sym} -180 275.0 0 1 {name=l4 sig_type=std_logic lab=RA_4 text_size_0=0.18}
C {lab_pin.sym} -180 345.0 0 1 {name=l5 sig_type=std_logic lab=RA_5 text_size_0=0.18}
C {lab_pin.sym} -180 415.0 0 1 {name=l6 sig_type=std_logic lab=RA_6 text_size_0=0.18}
C {lab_pin.sym} -180 485.0 0 1 {name=l7 sig_type=std_logic lab=RA_7 text_size_0=0.18}
C {lab_pin.sym} -180 555.0 0 1 {name=l8 sig_type=std_logic lab=RA_8 text_size_0=0.18}
C {lab_pin.sym} -180 625.0 0 1 {name=l9 sig_type=std_logic lab=RA_9 text_size_0=0.18}
C {lab_pin.sym} -400 630 0 1 {name=l10 sig_type=std_logic lab=RB_1 text_size_0=0.18}
C {lab_pin.sym} -400 560 0 1 {name=l11 sig_type=std_logic lab=RB_2 text_size_0=0.18}
C {lab_pin.sym} -400 490 0 1 {name=l12 sig_type=std_logic lab=RB_3 text_size_0=0.18}
C {lab_pin.sym} -400 420 0 1 {name=l13 sig_type=std_logic lab=RB_4 text_size_0=0.18}
C {lab_pin.sym} -400 350 0 1 {name=l14 sig_type=std_logic lab=RB_5 text_size_0=0.18}
C {lab_pin.sym} -400 280 0 1 {name=l15 sig_type=std_logic lab=RB_6 text_size_0=0.18}
C {lab_pin.sym} -400 210 0 1 {name=l16 sig_type=std_logic lab=RB_7 text_size_0=0.18}
C {lab_pin.sym} -400 140 0 1 {name=l17 sig_type=std_logic lab=RB_8 text_size_0=0.18}
C {lab_pin.sym} -400 70 0 1 {name=l18 sig_type=std_logic lab=RB_9 text_size_0=0.18}
C {lab_pin.sym} 180 65.0 0 0 {name=l19 sig_type=std_logic lab=RC_1 text_size_0=0.18}
C {lab_pin.sym} 180 135.0 0 0 {name=l20 sig_type=std_logic lab=RC_2 text_size_0=0.18}
C {lab_pin.sym} 180 205.0 0 0 {name=l21 sig_type=std_logic lab=RC_3 text_size_0=0.18}
C {lab_pin.sym} 180 275.0 0 0 {name=l22 sig_type=std_logic lab=RC_4 text_size_0=0.18}
C {lab_pin.sym} 180 345.0 0 0 {name=l23 sig_type=std_logic lab=RC_5 text_size_0=0.18}
C {lab_pin.sym} 180 415.0 0 0 {name=l24 sig_type=std_logic lab=RC_6 text_size_0=0.18}
C {lab_pin.sym} 180 485.0 0 0 {name=l25 sig_type=std_logic lab=RC_7 text_size_0=0.18}
C {lab_pin.sym} 180 555.0 0 0 {name=l26 sig_type=std_logic lab=RC_8 text_size_0=0.18}
C {lab_pin.sym} 180 625.0 0 0 {name=l27 sig_type=std_logic lab=RC_9 text_size_0=0.18}
C {lab_pin.sym} 400 630 0 0 {name=l28 sig_type=std_logic lab=RD_1 text_size_0=0.18}
C {lab_pin.sym} 400 560 0 0 {name=l29 sig_type=std_logic lab=RD_2 text_size_0=0.18}
C {lab_pin.sym} 400 490 0 0 {name=l30 sig_type=std_logic lab=RD_3 text_size_0=0.18}
C {lab_pin.sym} 400 420 0 0 {name=l31 sig_type=std_logic lab=RD_4 text_size_0=0.18}
C {lab_pin.sym} 400 350 0 0 {name=l32 sig_type=std_logic lab=RD_5 text_size_0=0.18}
C {lab_pin.sym} 400 280 0 0 {name=l33 sig_type=std_logic lab=RD_6 text_size_0=0.18}
C {lab_pin.sym} 400 210 0 0 {name=l34 sig_type=std_logic lab=RD_7 text_size_0=0.18}
C {lab_pin.sym} 400 140 0 0 {name=l35 sig_type=std_logic lab=RD_8 text_size_0=0.18}
C {lab_pin.sym} 400 70 0 0 {name=l36 sig_type=std_logic lab=RD_9 text_size_0=0.18}
N -180 -40 -180 0 {lab=IN1}
N -290 -40 -180 -40 {lab=IN1}
N 180 -40 180 0 {lab=IN2}
N 290 -40 180 -40 {lab=IN2}
N 400 -40 540 -40 {lab=OUT}
N 400 0 400 -40 {lab=OUT}
N 540 -40 660 -40 {lab=OUT}
N 540 315 540 -40 {lab=OUT}
N -180 60 -180 70 {lab=RA_1}
N -180 130 -180 140 {lab=RA_2}
N -180 200 -180 210 {lab=RA_3}
N -180 270 -180 280 {lab=RA_4}
N -180 340 -180 350 {lab=RA_5}
N -180 410 -180 420 {lab=RA_6}
N -180 480 -180 490 {lab=RA_7}
N -180 550 -180 560 {lab=RA_8}
N -180 620 -180 630 {lab=RA_9}
N -400 630 -400 620 {lab=RB_1}
N -400 560 -400 550 {lab=RB_2}
N -400 490 -400 480 {lab=RB_3}
N -400 420 -400 410 {lab=RB_4}
N -400 350 -400 340 {lab=RB_5}
N -400 280 -400 270 {lab=RB_6}
N -400 210 -400 200 {lab=RB_7}
N -400 140 -400 130 {lab=RB_8}
N -400 70 -400 60 {lab=RB_9}
N 180 60 180 70 {lab=RC_1}
N 180 130 180 140 {lab=RC_2}
N 180 200 180 210 {lab=RC_3}
N 180 270 180 280 {lab=RC_4}
N 180 340 180 350 {lab=RC_5}
N 180 410 180 420 {lab=RC_6}
N 180 480 180 490 {lab=RC_7}
N 180 550 180 560 {lab=RC_8}
N 180 620 180 630 {lab=RC_9}
N 400 630 400 620 {lab=RD_1}
N 400 560 400 550 {lab=RD_2}
N 400 490 400 480 {lab=RD_3}
N 400 420 400 410 {lab=RD_4}
N 400 350 400 340 {lab=RD_5}
N 400 280 400 270 {lab=RD_6}
N 400 210 400 200 {lab=RD_7}
N 400 140 400 130 {lab=RD_8}
N 400 70 400 60 {lab=RD_9}
N 180 690 180 730 {lab=SUMN}
N 180 730 70 730 {lab=SUMN}
N 400 690 400 730 {lab=SUMN}
N 400 730 180 730 {lab=SUMN}
N 540 375 540 730 {lab=SUMN}
N 540 730 400 730 {lab=SUMN}
N -180 690 -180 730 {lab=SUMP}
N -180 730 -70 730 {lab=SUMP}
N -400 690 -400 730 {lab=SUMP}
N -400 730 -180 730 {lab=SUMP}
N -540 375 -540 730 {lab=SUMP}
N -540 730 -400 730 {lab=SUMP}
N -400 -40 -540 -40 {lab=VREF}
N -400 0 -400 -40 {lab=VREF}
N -540 -40 -660 -40 {lab=VREF}
N -540 315 -540 -40 {lab=VREF}
N -200 30 -200 660 {lab=VSS}
N -200 660 -200 830 {lab=VSS}
N -200 830 200 830 {lab=VSS}
N -420 660 -420 30 {lab=VSS}
N -420 660 -420 830 {lab=VSS}
N -420 830 -200 830 {lab=VSS}
N -660 830 -420 830 {lab=VSS}
N 200 30 200 660 {lab=VSS}
N 200 660 200 830 {lab=VSS}
N 200 830 420 830 {lab=VSS}
N 420 660 420 30 {lab=VSS}
N 420 660 420 830 {lab=VSS}
N 420 830 660 830 {lab=VSS}
T {diff_network} -660 -110 0 0 0.4 0.4 {}
T {5 kOhm unit, 121 um2} -165 -28 0 0 0.2 0.2 {layer=14}
T {5 kOhm unit, 121 um2} -385 700 0 0 0.2 0.2 {layer=14}
T {5 kOhm unit, 121 um2} 165 -28 0 1 0.2 0.2 {layer=14}
T {5 kOhm unit, 121 um2} 385 700 0 1 0.2 0.2 {layer=14}
T {RA1 to RA9:
unit as RA0} -120 400 0 0 0.2 0.2 {layer=14}
T {RB1 to RB9:
unit as RB0} -290 290 0 1 0.2 0.2 {layer=14}
T {RC1 to RC9:
unit as RC0} 120 400 0 1 0.2 0.2 {layer=14}
T {RD1 to RD9:
unit as RD0} 290 290 0 0 0.2 0.2 {layer=14}
T {twin keeps the two
inputs balanced} -555 390 0 1 0.2 0.2 {layer=14}
T {1.3 pF, cancels A3
input capacitance
against 25 kOhm} 555 390 0 0 0.2 0.2 {layer=14}
