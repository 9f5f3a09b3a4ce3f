v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=pre_n}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPL W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0_g lab=pre_n}
C {devices/lab_pin.sym} 120 70 0 0 {name=l0_t lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l0_s lab=bl}
C {devices/lab_pin.sym} 120 100 0 0 {name=l0_b lab=vdd}
T {PL 0.64/0.15: narrowest with two contacts a side; a data line written to 0 V is back at VDD - 50 mV well within the 5 ns from E3 to the next E0 (a bitline of 16 cells and 12.5 fF takes 1.05 ns at ss, -20 C, 1.4 V in a scratch transient of the cell, Design failures, Read energy, attempt 8)} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MPR W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 100 0 0 {name=l1_g lab=pre_n}
C {devices/lab_pin.sym} 380 70 0 0 {name=l1_t lab=vdd}
C {devices/lab_pin.sym} 380 130 0 0 {name=l1_s lab=blb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l1_b lab=vdd}
T {PR 0.64/0.15: matches PL} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MEQ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 100 0 0 {name=l2_g lab=pre_n}
C {devices/lab_pin.sym} 640 70 0 0 {name=l2_t lab=bl}
C {devices/lab_pin.sym} 640 130 0 0 {name=l2_s lab=blb}
C {devices/lab_pin.sym} 640 100 0 0 {name=l2_b lab=vdd}
T {EQ 0.42/0.15: a read leaves only a few hundred mV to equalise} 560 150 0 0 0.2 0.2 {}
