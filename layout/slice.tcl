proc rect {layer x0 y0 x1 y1} { box ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer }
proc pin {name layer x0 y0 x1 y1} { box ${x0}um ${y0}um ${x1}um ${y1}um; label $name c $layer }

# The kit's SRAM macros hold cells named write_driver and sense_amp. Search only the working
# folder, so that load starts these cells empty instead of reading the kit's copies.
path search .

# Paint a shape and its mirror image about x = 2.90
proc flank {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [format %.3f [expr {5.8 - $x1}]] $y0 [format %.3f [expr {5.8 - $x0}]] $y1
}

# SENSE AMPLIFIER
# Gates run across the pitch, so every device conducts along y and the mirrored half keeps the
# current direction. Each diffusion strip ends in a dummy whose gate, source and drain share one net,
# because LVS drops only such devices. The latch crossover is the one part that is not mirrored: it is
# turned 180 degrees, so x and xb get the same length of li.
proc draw_sense_amp {} {
    load sense_amp
    box 0 0 0 0

    # supply and data line tracks
    rect metal3 0.000 0.000 0.400 12.460
    rect metal3 5.400 0.000 5.800 12.460
    rect metal3 2.550 0.000 3.250 12.460
    rect metal2 0.860 0.000 1.140 12.460
    rect metal2 4.660 0.000 4.940 12.460
    pin dl metal2 0.860 0.000 1.140 12.460
    pin dlb metal2 4.660 0.000 4.940 12.460

    # OUTPUT BUFFER, N SIDE (MON1/MON2 on x, MDN1/MDN2 on xb)
    # one strip: qn | dummy | qn | MON1 | vss | MON2 | q | dummy | q
    # The vss row is long enough to keep the MON1 poly contact 0.19 um off the wider MON2 diffusion.
    flank ndiff  0.710 0.400 1.130 1.470                 ;# MON1 W 0.42, first stage
    flank ndiff  0.710 1.470 1.210 2.620                 ;# MON2 W 0.50, drives q
    flank poly   0.580 0.685 2.300 0.835                 ;# dummy, all three ends on qn
    flank poly   0.580 1.115 1.670 1.265                 ;# MON1 L 0.15, gate x
    flank poly   0.220 1.755 1.340 1.905                 ;# MON2 L 0.15, gate qn
    flank poly   0.580 2.185 2.300 2.335                 ;# dummy, all three ends on q
    flank poly   1.970 0.625 2.300 0.895
    flank pc     2.050 0.675 2.220 0.845
    flank poly   1.340 1.055 1.670 1.325
    flank pc     1.420 1.105 1.590 1.275
    flank poly   0.220 1.695 0.550 1.965
    flank pc     0.300 1.745 0.470 1.915
    flank poly   1.970 2.125 2.300 2.395
    flank pc     2.050 2.175 2.220 2.345
    flank ndc    0.750 0.460 1.090 0.630
    flank ndc    0.750 0.890 1.090 1.060
    flank ndc    0.750 1.530 1.170 1.700
    flank ndc    0.750 1.960 1.170 2.130
    flank ndc    0.750 2.390 1.170 2.560
    flank li     0.670 0.460 1.170 1.060                 ;# qn and the dummy beyond it
    flank li     0.300 0.890 0.670 1.060
    flank li     0.670 1.530 1.250 1.700
    flank li     0.670 1.960 1.250 3.840                 ;# q, across to the p side
    flank li     1.340 1.105 2.750 1.275
    flank li     2.050 0.595 2.220 0.925
    flank li     2.050 2.095 2.220 2.425
    flank li     1.170 0.675 2.050 0.845
    flank mcon   0.880 1.530 1.050 1.700
    flank li     1.250 2.175 2.050 2.345
    rect mcon   0.880 2.775 1.050 2.945

    # p tap
    rect psd    2.690 0.550 3.110 0.970
    rect psc    2.815 0.675 2.985 0.845
    rect li     2.815 0.595 2.985 0.925
    rect mcon   2.815 0.675 2.985 0.845

    # OUTPUT BUFFER, P SIDE (MOP1/MOP2 on x, MDP1/MDP2 on xb)
    # one strip: q | dummy | q | MOP2 | vdd | MOP1 | qn | dummy | qn
    # The vdd row is long enough to keep the MOP1 poly contact 0.235 um off the wider MOP2 diffusion.
    flank pdiff  0.710 3.140 1.710 4.290                 ;# MOP2 W 1.0, drives q
    flank pdiff  0.710 4.290 1.130 5.400                 ;# MOP1 W 0.42, small first stage keeps the q load off the latch
    flank poly   0.580 3.425 2.300 3.575                 ;# dummy, all three ends on q
    flank poly   0.220 3.855 1.840 4.005                 ;# MOP2 L 0.15, gate qn
    flank poly   0.580 4.535 1.670 4.685                 ;# MOP1 L 0.15, gate x
    flank poly   0.580 4.965 2.300 5.115                 ;# dummy, all three ends on qn
    flank poly   1.970 3.365 2.300 3.635
    flank pc     2.050 3.415 2.220 3.585
    flank poly   0.220 3.795 0.550 4.065
    flank pc     0.300 3.845 0.470 4.015
    flank poly   1.340 4.475 1.670 4.745
    flank pc     1.420 4.525 1.590 4.695
    flank poly   1.970 4.905 2.300 5.175
    flank pc     2.050 4.955 2.220 5.125
    flank pdc    0.750 3.200 1.670 3.370
    flank pdc    0.750 3.630 1.670 3.800
    flank pdc    0.750 4.060 1.670 4.230
    flank pdc    0.750 4.740 1.090 4.910
    flank pdc    0.750 5.170 1.090 5.340
    flank li     0.670 3.200 1.750 3.800
    flank li     0.670 4.060 1.750 4.230
    flank li     0.670 4.740 1.170 5.340                 ;# qn and the dummy beyond it
    flank li     0.300 4.740 0.670 4.910
    flank li     0.300 0.890 0.470 4.910                 ;# qn to the second stage gates
    flank li     1.340 4.525 2.750 4.695
    flank li     2.050 3.335 2.220 3.665
    flank li     2.050 4.875 2.220 5.205
    flank li     1.750 3.415 2.050 3.585
    flank mcon   1.130 4.060 1.300 4.230
    flank li     1.170 4.955 2.050 5.125

    # LATCH P SIDE AND ISOLATION (MP/MPB, MPI/MPIB)
    # one strip: vdd | dummy | vdd | MP | x | MPI | dl | dummy | dl
    flank pdiff  0.950 5.670 2.450 6.820                 ;# MP W 1.5, the high node recovers within 0.5 ns at 1.4 V ss
    flank pdiff  0.950 6.820 1.450 7.760                 ;# MPI W 0.5, isolation, light load on sae
    flank poly   0.465 5.955 2.580 6.105                 ;# dummy, all three ends on vdd
    flank poly   0.820 6.385 2.675 6.535                 ;# MP L 0.15, gate xb
    flank poly   0.250 6.895 1.580 7.045                 ;# MPI L 0.15, gate sae
    flank poly   0.820 7.325 1.935 7.475                 ;# dummy, all three ends on dl
    flank poly   0.465 5.895 0.795 6.165
    flank pc     0.545 5.945 0.715 6.115
    flank poly   0.250 6.805 0.520 7.135
    flank pc     0.300 6.885 0.470 7.055
    flank li     0.250 6.805 0.470 7.135
    flank poly   1.605 7.265 1.935 7.535
    flank pc     1.685 7.315 1.855 7.485
    flank pdc    0.990 5.730 2.330 5.900
    flank pdc    0.990 6.160 2.330 6.330
    flank pdc    0.990 6.590 2.330 6.760
    flank pdc    0.990 7.100 1.410 7.270
    flank pdc    0.990 7.530 1.410 7.700
    flank li     0.910 5.730 2.410 6.330
    flank li     0.465 5.945 0.910 6.115
    flank li     0.910 6.590 2.750 6.760                 ;# x, the shared drain of MP and MPI
    flank li     2.580 1.105 2.750 6.760                 ;# x down to the buffer gates
    flank li     0.990 7.020 1.410 7.990                 ;# dl
    flank li     1.685 7.235 1.855 7.565
    flank mcon   0.545 5.945 0.715 6.115
    flank mcon   1.400 5.945 1.570 6.115
    flank mcon   0.300 6.885 0.470 7.055
    flank li     1.410 7.315 1.685 7.485
    flank mcon   1.100 7.740 1.270 7.910
    flank metal1 0.840 7.670 1.310 7.990
    flank via    0.870 7.700 1.130 7.960

    # n tap
    rect nsd    2.760 7.185 3.040 7.595
    rect nsc    2.815 7.305 2.985 7.475
    rect li     2.815 7.225 2.985 7.555
    rect mcon   2.815 7.305 2.985 7.475
    rect nwell  0.510 2.960 5.290 7.940

    # LATCH CROSSOVER
    # x reaches the right gate tie at the upper row and xb the left one at the lower row. Both rows
    # lie outside the n-well and well clear of the vdd rail below, so x and xb see the same surroundings.
    flank poly   2.525 6.385 2.675 9.835                 ;# gate tie, MP to MN
    flank li     2.050 6.590 2.220 8.800
    rect poly   2.525 7.905 2.795 8.235
    rect pc     2.575 7.985 2.745 8.155
    rect li     2.495 7.985 3.750 8.155
    rect poly   3.005 8.245 3.275 8.575
    rect pc     3.055 8.325 3.225 8.495
    rect li     2.050 8.325 3.305 8.495

    # LATCH N SIDE (MN/MNB)
    # one strip: x | dummy | x | MN | tail | dummy | tail
    flank ndiff  0.950 8.740 2.150 9.250                 ;# dummy kept narrow to clear the gate tie
    flank ndiff  0.950 9.250 2.450 10.550                ;# MN W 1.5, latch pair
    flank poly   0.510 9.025 2.280 9.175                 ;# dummy, all three ends on x
    flank poly   0.820 9.535 2.675 9.835                 ;# MN L 0.30, offset sigma near 12 mV
    rect poly   0.820 10.115 4.980 10.265                ;# dummies of both halves, all three ends on tail
    flank poly   0.510 8.965 0.840 9.235
    flank pc     0.590 9.015 0.760 9.185
    rect poly   2.735 10.055 3.065 10.325
    rect pc     2.815 10.105 2.985 10.275
    flank ndc    0.990 8.800 2.110 8.970
    flank ndc    0.990 9.310 2.330 9.480
    flank ndc    0.990 9.890 2.330 10.060
    flank ndc    0.990 10.320 2.330 10.490
    flank li     0.990 8.720 2.410 9.560
    flank li     0.990 9.810 2.410 10.570
    flank li     2.190 10.570 2.410 10.880
    flank li     0.590 8.935 0.760 9.265
    rect li     2.815 10.025 2.985 11.050
    flank li     0.250 6.805 0.420 11.425                ;# sae, MPI gate to MT gate
    flank li     0.760 9.015 0.990 9.185

    # TAIL (MT)
    rect ndiff  2.150 10.820 3.650 11.540                ;# MT W 1.5, resolves a split of a few hundred mV in the window
    rect poly   0.250 11.105 5.550 11.255                ;# MT L 0.15, gate sae
    flank poly   0.250 11.015 0.520 11.345
    flank pc     0.300 11.095 0.470 11.265
    flank li     0.250 11.015 0.470 11.345
    rect ndc    2.190 10.880 3.610 11.050
    rect ndc    2.190 11.310 3.610 11.480
    rect li     2.110 10.880 3.690 11.050
    rect psd    2.110 11.810 3.690 12.110
    rect psc    2.230 11.875 3.570 12.045
    rect li     2.110 11.310 3.690 12.045
    rect mcon   2.300 11.310 2.470 11.480
    rect mcon   2.300 11.875 2.470 12.045
    rect mcon   2.815 11.310 2.985 11.480
    rect mcon   2.815 11.875 2.985 12.045
    rect mcon   3.330 11.310 3.500 11.480
    rect mcon   3.330 11.875 3.500 12.045

    # RAILS
    rect metal1 0.000 0.600 5.800 0.920
    pin vss metal1 0.000 0.600 5.800 0.920
    rect via    2.770 0.630 3.030 0.890
    rect metal2 2.600 0.610 3.200 0.910
    rect via2   2.760 0.620 3.040 0.900
    rect metal1 0.000 1.455 5.800 1.775
    pin vss metal1 0.000 1.455 5.800 1.775
    rect via    2.770 1.485 3.030 1.745
    rect metal2 2.600 1.465 3.200 1.765
    rect via2   2.760 1.475 3.040 1.755
    rect metal1 0.000 2.660 5.800 3.060
    pin q metal1 0.000 2.660 5.800 3.060
    rect metal1 0.000 3.985 5.800 4.305
    pin vdd metal1 0.000 3.985 5.800 4.305
    flank via    0.070 4.015 0.330 4.275
    flank metal2 0.000 3.995 0.400 4.295
    flank via2   0.060 4.005 0.340 4.285
    rect metal1 0.000 5.870 5.800 6.190
    pin vdd metal1 0.000 5.870 5.800 6.190
    flank via    0.070 5.900 0.330 6.160
    flank metal2 0.000 5.880 0.400 6.180
    flank via2   0.060 5.890 0.340 6.170
    rect metal1 0.000 6.840 5.800 7.100
    pin sae metal1 0.000 6.840 5.800 7.100
    rect metal1 0.000 7.240 5.800 7.530
    pin vdd metal1 0.000 7.240 5.800 7.530
    flank via    0.070 7.255 0.330 7.515
    flank metal2 0.000 7.235 0.400 7.535
    flank via2   0.060 7.245 0.340 7.525
    rect metal1 0.000 11.270 5.800 12.130
    pin vss metal1 0.000 11.270 5.800 12.130
    rect via    2.770 11.570 3.030 11.830
    rect metal2 2.600 11.550 3.200 11.850
    rect via2   2.760 11.560 3.040 11.840

    save sense_amp
}

# Paint a shape and its image turned 180 degrees about the cell centre
proc twin {layer x0 y0 x1 y1} {
    global height
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [format %.3f [expr {5.8 - $x1}]] [format %.3f [expr {$height - $y1}]] \
        [format %.3f [expr {5.8 - $x0}]] [format %.3f [expr {$height - $y0}]]
}

# BITCELL
# Rows are flipped in turn, so each edge contact meets its mirror image 0.17 um away and the two
# rows share the diffusion, the metal1 pad and the via stack around it. Magic allows no contact
# cut across a subcell edge, so the cuts themselves cannot be shared.
proc draw_bitcell {} {
    global height
    set height 2.70
    load bitcell
    box 0 0 0 0

    # supply and bitline tracks
    rect metal3 0.00 0 0.40 2.70
    rect metal3 5.40 0 5.80 2.70
    rect metal3 2.55 0 3.25 2.70
    rect metal2 0.86 0 1.14 2.70
    rect metal2 4.66 0 4.94 2.70
    rect nwell 2.24 0 3.56 2.70

    # n strips
    twin ndiff 0.70 0.000 1.90 1.165   ;# pull-down W 1.2, twice the pass gate for read stability
    twin ndiff 0.70 1.165 1.30 2.700   ;# pass gate W 0.6, weak enough for the read, strong enough to write
    twin poly  0.57 0.765 3.335 0.915  ;# pull-down L 0.15, minimum
    twin poly  0.36 2.240 1.430 2.390  ;# pass gate L 0.15, minimum
    twin poly  0.34 1.215 0.490 2.390
    twin poly  0.25 1.215 0.580 1.485
    twin ndc   1.215 0.085 1.385 0.255
    twin ndc   0.915 0.970 1.085 1.140
    twin ndc   0.915 2.445 1.085 2.615

    # p strips
    twin pdiff 2.42 0.475 2.84 1.205   ;# pull-up W 0.42, minimum contacted width
    twin poly  2.29 0.740 3.335 0.940  ;# pull-up L 0.20, longer so a write overpowers it
    twin poly  3.005 0.705 3.335 0.975
    twin pdc   2.545 0.515 2.715 0.685
    twin pdc   2.545 0.995 2.715 1.165
    twin pc    3.085 0.755 3.255 0.925
    twin pc    0.33 1.265 0.50 1.435

    # local interconnect
    twin li 1.12 0.085 1.48 0.265
    twin li 0.835 0.970 2.795 1.165
    twin li 2.545 0.970 2.715 2.025
    twin li 2.545 0.435 2.715 0.765
    twin li 0.25 1.250 0.58 1.450
    twin li 0.835 2.435 1.165 2.615

    # metal1 rails and pads
    rect metal1 0 1.19 5.80 1.51
    twin metal1 0 0.44 5.80 0.76
    twin metal1 1.155 0.000 2.930 0.295
    twin metal1 0.84 2.400 1.160 2.700
    twin mcon 1.215 0.095 1.385 0.265
    twin mcon 2.545 0.515 2.715 0.685
    twin mcon 0.33 1.265 0.50 1.435
    twin mcon 0.915 2.435 1.085 2.605

    # via stacks
    twin via 0.87 2.410 1.130 2.670
    twin via 2.64 0.030 2.900 0.290
    twin metal2 2.57 0.000 3.250 0.385
    twin via2 2.93 0.060 3.210 0.340
    foreach x {0.04 5.44} {
        set x1 [format %.2f [expr {$x + 0.32}]]
        twin metal2 $x 0.44 $x1 1.105
        twin via [format %.2f [expr {$x + 0.03}]] 0.47 [format %.2f [expr {$x + 0.29}]] 0.73
        twin via2 [format %.2f [expr {$x + 0.02}]] 0.78 [format %.2f [expr {$x + 0.30}]] 1.06
    }

    pin bl metal2 0.86 1.1 1.14 1.6
    pin blb metal2 4.66 1.1 4.94 1.6
    pin wl metal1 0.0 1.19 0.4 1.51
    pin vdd metal1 0.0 0.44 0.4 0.76
    pin vss metal3 2.55 1.1 3.25 1.6
    save bitcell
}

# BITCELL TAP
# The top edge meets the bottom edge of a bitcell, with the p tap kept one diffusion space from
# its vss diffusion. The bottom edge keeps to the general edge rule.
proc draw_bitcell_tap {} {
    load bitcell_tap
    box 0 0 0 0

    # supply and bitline tracks
    rect metal3 0.00 0 0.40 1.48
    rect metal3 5.40 0 5.80 1.48
    rect metal3 2.55 0 3.25 1.48
    rect metal2 0.86 0 1.14 1.48
    rect metal2 4.66 0 4.94 1.48
    rect nwell 2.24 0.64 3.56 1.48

    # p taps to vss
    rect psd 0.70 0.80 1.90 1.21
    rect psc 1.215 0.90 1.385 1.07
    rect li 1.12 0.82 1.48 1.15
    rect mcon 1.215 0.90 1.385 1.07
    rect psd 3.69 0.80 4.20 1.10
    rect psc 3.86 0.865 4.03 1.035
    rect li 3.86 0.785 4.03 1.115
    rect mcon 3.86 0.865 4.03 1.035
    rect metal1 1.155 0.80 4.30 1.48
    rect via 2.64 0.90 2.90 1.16
    rect metal2 2.57 0.85 3.25 1.48
    rect via2 2.93 0.90 3.21 1.18

    # n tap to vdd
    rect nsd 2.60 0.82 3.20 1.06
    rect nsc 2.815 0.865 2.985 1.035
    rect li 2.815 0.28 2.985 1.115
    rect mcon 2.815 0.29 2.985 0.46
    rect metal1 0 0.20 5.80 0.52
    foreach x {0.04 5.44} {
        rect metal2 $x 0.20 [format %.2f [expr {$x + 0.32}]] 0.865
        rect via [format %.2f [expr {$x + 0.03}]] 0.23 [format %.2f [expr {$x + 0.29}]] 0.49
        rect via2 [format %.2f [expr {$x + 0.02}]] 0.54 [format %.2f [expr {$x + 0.30}]] 0.82
    }

    pin vdd metal1 0.0 0.20 0.4 0.52
    pin vss metal1 1.6 0.80 2.2 1.20
    save bitcell_tap
}

# COLUMN
proc draw_column_cells {} {
    load column_cells
    box 0 0 0 0

    # taps at both ends and a back-to-back pair in the middle, every tap facing a bitcell with its top
    set y 0
    foreach slot {tap 0 1 2 3 4 5 6 7 flip tap 8 9 10 11 12 13 14 15 flip} {
        box 0 ${y}um 0 ${y}um
        if {$slot eq "tap" || $slot eq "flip"} {
            getcell bitcell_tap
            if {$slot eq "flip"} { upsidedown }
            set y [format %.2f [expr {$y + 1.48}]]
        } else {
            getcell bitcell
            if {$slot % 2} { upsidedown }
            set y0 [format %.2f [expr {$y + 1.19}]]
            set y1 [format %.2f [expr {$y + 1.51}]]
            rect metal1 0.0 $y0 0.3 $y1
            pin wl$slot metal1 0.0 $y0 0.3 $y1
            set y [format %.2f [expr {$y + 2.70}]]
        }
    }

    # port shapes over the tracks of the middle taps
    foreach {name layer x0 x1} {bl metal2 0.86 1.14 blb metal2 4.66 4.94 vdd metal3 0.00 0.40 vss metal3 2.55 3.25} {
        rect $layer $x0 23.6 $x1 24.2
        pin $name $layer $x0 23.6 $x1 24.2
    }
    save column_cells
}

# PRECHARGE
# The pair's width is the cell's one parameter: 1.0 um on the bitlines, which the read SNM bench
# holds at VDD through it, and 0.64 um on the data lines, the narrowest with two contacts a side.
# top is the pair's upper diffusion edge, rows the contact rows, and li0 the lower end of the
# bitline-side li, which keeps 0.08 um beyond the lower contact.
proc draw_precharge {{cell precharge} {top 2.37} {rows {1.45 1.79 2.13}} {li0 1.37}} {
    load $cell
    box 0 0 0 0

    # tracks
    rect metal3 0.00 0 0.40 4.13
    rect metal3 5.40 0 5.80 4.13
    rect metal3 2.55 0 3.25 4.13
    rect metal2 0.86 0 1.14 4.13
    rect metal2 4.66 0 4.94 4.13
    rect nwell 0.20 0.64 5.60 3.49

    # precharge pair
    rect pdiff 0.70 1.37 5.10 $top       ;# W from 1.37 to top
    flank poly 1.20 1.24 1.35 2.65       ;# L 0.15, minimum
    rect poly 1.20 2.50 4.60 2.65
    foreach y $rows {
        set y1 [format %.2f [expr {$y + 0.17}]]
        flank pdc 0.915 $y 1.085 $y1
        rect pdc 2.815 $y 2.985 $y1
    }

    # equaliser
    rect pdiff 2.39 2.89 3.41 3.31       ;# W 0.42, only evens out what the pair leaves
    rect poly 2.825 2.50 2.975 3.765     ;# L 0.15, minimum
    rect poly 2.735 3.495 3.065 3.765
    rect pc 2.815 3.545 2.985 3.715
    flank pdc 2.43 3.015 2.60 3.185

    # n tap
    rect nsd 2.50 0.82 3.30 1.10
    rect nsc 2.815 0.875 2.985 1.045

    # local interconnect
    flank li 0.915 $li0 1.085 3.185
    flank li 0.915 3.015 2.68 3.185
    rect li 2.815 0.28 2.985 2.38
    rect li 2.735 3.53 3.065 3.73
    rect mcon 2.815 0.29 2.985 0.46
    rect mcon 2.815 3.545 2.985 3.715

    # rails
    rect metal1 0 0.20 5.80 0.52
    rect metal1 0 3.48 5.80 3.80
    foreach x {0.04 5.44} {
        rect metal2 $x 0.20 [format %.2f [expr {$x + 0.32}]] 0.865
        rect via [format %.2f [expr {$x + 0.03}]] 0.23 [format %.2f [expr {$x + 0.29}]] 0.49
        rect via2 [format %.2f [expr {$x + 0.02}]] 0.54 [format %.2f [expr {$x + 0.30}]] 0.82
    }

    # bitline stacks
    flank mcon 0.915 1.79 1.085 1.96
    flank metal1 0.84 1.69 1.16 2.06
    flank via 0.87 1.745 1.13 2.005

    pin bl metal2 0.86 1.7 1.14 2.1
    pin blb metal2 4.66 1.7 4.94 2.1
    pin pre_n metal1 0.0 3.48 0.4 3.80
    pin vdd metal1 0.0 0.20 0.4 0.52
    save $cell
}

proc draw_dl_precharge {} { draw_precharge dl_precharge 2.01 {1.43 1.77} 1.35 }

# COLUMN MUX LEG

proc draw_col_mux {} {
    load col_mux

    # substrate tap and vss rail
    rect psd 0.35 0.35 5.45 0.76
    rect psc 0.47 0.47 5.33 0.64
    rect li 0.39 0.47 5.41 0.64
    rect mcon 0.47 0.47 5.33 0.64
    rect metal1 0.00 0.40 5.80 0.71
    rect via 2.77 0.425 3.03 0.685
    rect metal2 2.55 0.40 3.25 0.71
    rect via2 2.76 0.415 3.04 0.695

    # sel rail
    rect metal1 0.00 0.85 5.80 1.13
    flank mcon 0.30 0.905 0.47 1.075

    # write nfets MNW, MNWB
    flank ndiff 0.70 1.28 1.30 2.01 ;# W 0.60, pulls bl down within the wl_en window
    flank ndc 0.74 1.34 1.26 1.51
    flank ndc 0.74 1.78 1.26 1.95
    flank poly 0.22 1.57 1.43 1.72
    flank poly 0.22 1.51 0.55 1.78
    flank pc 0.30 1.56 0.47 1.73
    flank li 0.30 0.905 0.47 1.81

    # read pfets MPR, MPRB
    flank pdiff 1.85 1.28 2.27 2.01 ;# W 0.42, passes a limited read split with little gate on sel_n
    flank pdc 1.975 1.34 2.145 1.51
    flank pdc 1.975 1.78 2.145 1.95
    rect poly 1.72 1.57 4.08 1.72 ;# one gate strip so both pfets see the same sel_n edge
    rect poly 2.735 1.51 3.065 1.78
    rect pc 2.815 1.56 2.985 1.73
    rect li 2.815 1.48 2.985 2.385
    rect mcon 2.815 2.215 2.985 2.385

    # dl and bl joins, up to the metal2 tracks
    flank li 0.66 1.34 2.225 1.51
    flank li 0.66 1.78 2.225 1.95
    flank mcon 0.915 1.34 1.085 1.51
    flank mcon 0.915 1.78 1.085 1.95
    flank metal1 0.83 1.28 1.17 1.54
    flank metal1 0.83 1.75 1.17 2.02

    # Pull the two vias 0.02 um apart from the contact rows to keep 0.16 um between the dl and bl tracks.
    flank via 0.87 1.28 1.13 1.54
    flank via 0.87 1.76 1.13 2.02
    flank metal2 0.86 0.00 1.14 1.57
    flank metal2 0.86 1.73 1.14 3.80

    # sel_n rail
    rect metal1 0.00 2.16 5.80 2.44

    # nwell, its tap and vdd rail
    rect nwell 1.66 1.09 4.14 3.15
    # Keep the tap short of the nfets' select implant, which would otherwise bridge to it.
    rect nsd 2.30 2.55 3.50 2.96
    rect nsc 2.42 2.665 3.38 2.835
    rect li 2.34 2.665 3.46 2.835
    rect mcon 2.42 2.665 3.38 2.835
    rect metal1 0.00 2.58 5.80 2.92
    flank via 0.07 2.62 0.33 2.88
    flank metal2 0.00 2.58 0.40 2.92
    flank via2 0.07 2.61 0.35 2.89

    # supply lines
    rect metal3 2.55 0.00 3.25 3.80
    flank metal3 0.00 0.00 0.40 3.80

    # ports
    pin vss metal1 0.00 0.40 5.80 0.71
    pin sel metal1 0.00 0.85 5.80 1.13
    pin sel_n metal1 0.00 2.16 5.80 2.44
    pin vdd metal1 0.00 2.58 5.80 2.92
    pin dl metal2 0.86 0.00 1.14 1.57
    pin dlb metal2 4.66 0.00 4.94 1.57
    pin bl metal2 0.86 1.73 1.14 3.80
    pin blb metal2 4.66 1.73 4.94 3.80

    save col_mux
}

# WRITE DRIVER

proc draw_write_driver {} {
    load write_driver

    # wr_en rail
    rect metal1 0.00 0.20 5.80 0.48
    rect mcon 2.815 0.255 2.985 0.425

    # pull-down stacks MEN/MD0 and MENB/MD1
    flank ndiff 0.35 0.61 2.35 1.86 ;# W 2.0 per device, the stack pulls 25 fF to 10% in 0.44 ns at ss_cold
    flank ndc 0.39 0.67 2.31 0.84
    flank li 0.31 0.67 2.39 0.84
    flank mcon 0.915 0.67 1.085 0.84
    flank metal1 0.83 0.625 1.17 0.885
    flank via 0.87 0.625 1.13 0.885

    # enable gate, shared by both stacks
    rect poly 0.22 0.90 5.58 1.05
    rect poly 2.735 0.84 3.065 1.11
    rect pc 2.815 0.89 2.985 1.06
    rect li 2.815 0.255 2.985 1.14

    # Space the data gate 0.37 um above the enable gate to clear its contact pad.
    rect poly 0.22 1.42 2.56 1.57
    rect poly 2.51 1.33 2.78 1.66
    rect pc 2.56 1.41 2.73 1.58
    rect poly 3.00 1.42 5.58 1.57

    flank ndc 0.39 1.63 2.31 1.80
    flank li 0.31 1.63 2.39 1.80
    flank mcon 0.47 1.63 2.23 1.80

    # substrate taps and vss rail
    flank psd 0.35 2.13 2.35 2.54
    flank psc 0.47 2.25 2.23 2.42
    rect li 0.39 2.25 2.31 2.42
    rect li 3.21 2.25 5.41 2.42
    flank mcon 0.47 2.25 2.23 2.42
    rect metal1 0.00 1.57 5.80 2.48
    rect via 2.77 1.90 3.03 2.16
    rect metal2 2.55 1.87 3.25 2.19
    rect via2 2.76 1.89 3.04 2.17

    # data inverter MIN, MIP
    # The d gate of MD1 rises as a poly line through the centre to become the inverter gate.
    rect poly 3.00 1.57 3.15 5.32
    rect ndiff 2.50 2.81 3.44 3.31 ;# MIN 0.5, drives only the MD0 gate
    rect ndc 2.56 2.975 2.73 3.145
    rect ndc 3.21 2.975 3.38 3.145
    rect li 3.21 2.25 3.38 3.225
    rect nwell 2.32 3.65 4.34 5.01
    rect pdiff 2.50 3.83 3.44 4.83 ;# MIP 1.0, twice MIN to centre the switching point
    rect pdc 2.56 3.89 2.73 4.77
    rect pdc 3.21 3.89 3.38 4.77
    rect li 3.21 3.81 3.38 4.85
    rect mcon 3.21 4.27 3.38 4.44

    # d_n from the inverter drains down to the MD0 gate
    rect li 2.56 1.33 2.73 4.85

    # nwell tap and vdd rail
    rect nsd 3.75 4.15 4.16 4.56
    rect nsc 3.87 4.27 4.04 4.44
    rect li 3.79 4.27 4.12 4.44
    rect mcon 3.87 4.27 4.04 4.44
    rect metal1 0.00 4.10 5.80 4.60
    flank via 0.07 4.22 0.33 4.48
    flank metal2 0.00 4.10 0.40 4.60
    flank via2 0.07 4.21 0.35 4.49

    # d rail
    rect poly 2.94 4.99 3.21 5.32
    rect pc 2.99 5.07 3.16 5.24
    rect li 2.91 5.07 3.24 5.24
    rect mcon 2.99 5.07 3.16 5.24
    rect metal1 0.00 5.01 5.80 5.30

    # data lines and supply lines
    flank metal2 0.86 0.00 1.14 5.70
    rect metal3 2.55 0.00 3.25 5.70
    flank metal3 0.00 0.00 0.40 5.70

    # ports
    pin wr_en metal1 0.00 0.20 5.80 0.48
    pin vss metal1 0.00 1.57 5.80 2.48
    pin vdd metal1 0.00 4.10 5.80 4.60
    pin d metal1 0.00 5.01 5.80 5.30
    pin dl metal2 0.86 0.00 1.14 5.70
    pin dlb metal2 4.66 0.00 4.94 5.70

    save write_driver
}

# SLICE
# Stacked from the sense amplifier up, each cell on the column pitch; the metal2 and metal3 tracks
# and the full-width metal1 rails join by abutment.
proc height {cell} {
    load $cell
    select top cell
    set bounds [box values]
    return [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
}

proc strip {name layer x0 x1 base y0 y1} {
    set y0 [format %.3f [expr {$base + $y0}]]
    set y1 [format %.3f [expr {$base + $y1}]]
    rect $layer $x0 $y0 $x1 $y1
    pin $name $layer $x0 $y0 $x1 $y1
}

proc draw_column_slice {} {
    snap internal
    set y 0
    foreach {instance cell} {sense sense_amp write write_driver dl_precharge dl_precharge leg col_mux precharge precharge cells column_cells} {
        set base($instance) $y
        set y [expr {$y + [height $cell]}]
    }
    load column_slice
    foreach {instance cell} {sense sense_amp write write_driver dl_precharge dl_precharge leg col_mux precharge precharge cells column_cells} {
        box 0um $base($instance)um 0um $base($instance)um
        getcell $cell
        identify $instance
    }

    # pre_n to both precharges, on a metal2 pair mirrored about the centre line
    foreach {x0 x1} {1.45 1.75 4.05 4.35} {
        rect metal2 $x0 [expr {$base(dl_precharge) + 3.48}] $x1 [expr {$base(precharge) + 3.80}]
        foreach instance {dl_precharge precharge} {
            rect via $x0 [expr {$base($instance) + 3.51}] $x1 [expr {$base($instance) + 3.77}]
        }
    }
    strip pre_n metal2 1.45 1.75 $base(leg) 1.0 2.0

    # ports
    for {set row 0} {$row < 16} {incr row} {
        set wordline [expr {$row < 8 ? 2.67 + 2.70 * $row : 27.23 + 2.70 * ($row - 8)}]
        strip wl$row metal1 0.0 0.3 $base(cells) $wordline [expr {$wordline + 0.32}]
    }
    strip bl metal2 0.86 1.14 $base(cells) 23.6 24.2
    strip blb metal2 4.66 4.94 $base(cells) 23.6 24.2
    strip sel metal1 0.0 0.3 $base(leg) 0.85 1.13
    strip sel_n metal1 0.0 0.3 $base(leg) 2.16 2.44
    strip dl metal2 0.86 1.14 $base(dl_precharge) 0.3 1.2
    strip dlb metal2 4.66 4.94 $base(dl_precharge) 0.3 1.2
    strip wr_en metal1 0.0 0.3 $base(write) 0.20 0.48
    strip d metal1 0.0 0.3 $base(write) 5.01 5.30
    strip sae metal1 0.0 0.3 $base(sense) 6.84 7.10
    strip q metal1 0.0 0.3 $base(sense) 2.66 3.06
    strip vdd metal3 0.0 0.4 $base(cells) 10.0 11.0
    strip vss metal3 2.55 3.25 $base(cells) 10.0 11.0
    save column_slice
}

# RUN
foreach cell {bitcell bitcell_tap column_cells precharge dl_precharge col_mux write_driver sense_amp column_slice} {
    draw_$cell
}
gds write column_slice
quit -noprompt
