v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in_n}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=wl}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vwl}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP W=20 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=vwl}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vwl}
T {P 20.0, source and well on vwl: no reverse body bias at an underdriven rail; about 1 V of gate drive at code 111, ss_cold and sf_cold, and 12 um took 0.65 ns to lift the row against 0.4 ns} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l6 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {N 3.0: holds unselected rows low and pulls the selected row down once done closes it} 460 50 0 0 0.2 0.2 {}
