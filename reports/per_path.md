# Per-path results

Made by `make per-path (bin/dicorel scripts/correlate_paths.tcl -lib_dir lib -out reports/per_path.md)`.

Fingerprint: fc12b6a3cf69d3e39c61fd24598fccdcfaeddf47f6fd9310f8bde532cae7b3a9 (sources a47431c75d8e, decks 4e35755d4a0c, netlists fc5c192c2cdc, models 1d426804a057, liberty 61fdf8b85362, design c2a4080ce946, tools 901ff6caa986).

Each register-to-register path is timed by report_checks and simulated whole in
its write_path_spice deck. The path delay is the arrival less the ideal launch
edge, and the error is STA less ngspice in % of the ngspice path delay and in
ps. The ngspice required time is the capture edge plus the capture clock
deck's arrival at the capture pin, less the setup or plus the hold that the
Liberty gives at the data and clock slews of the two decks. A latch setup
takes STA's time borrowed, as STA times it to the opening edge. Paths are
chosen as the worst three by slack of each launch edge (one a endpoint), the
direct path, and with our Liberty every path whose arrival runs only through
our cells, which the path gate holds to 10%. Times are in ns.

## Worst errors

| corner | Liberty | launch edge | check | paths | worst error (%) | worst error (ps) | path |
|---|---|---|---|---|---|---|---|
| hot | kit | rise | setup | 4 | -7.77 | -59.5 | u_n6 to u_latch/D rise |
| hot | kit | rise | hold | 4 | -5.70 | -26.0 | u_n7 to u_latch/D fall |
| hot | kit | fall | setup | 3 | -5.23 | -19.3 | u_direct_latch to u_direct_capture/D fall |
| hot | kit | fall | hold | 3 | -5.23 | -19.3 | u_direct_latch to u_direct_capture/D fall |
| hot | ours | rise | setup | 24 | -1.64 | -10.1 | u_n3 to u_latch/D fall |
| hot | ours | rise | hold | 24 | -2.30 | -14.2 | u_n3 to u_latch/D fall |
| hot | ours | fall | setup | 3 | -5.48 | -20.2 | u_direct_latch to u_direct_capture/D fall |
| hot | ours | fall | hold | 3 | -5.48 | -20.2 | u_direct_latch to u_direct_capture/D fall |
| cold | kit | rise | setup | 4 | 21.65 | 123.9 | u_direct_launch to u_direct_latch/D rise |
| cold | kit | rise | hold | 4 | 21.65 | 123.9 | u_direct_launch to u_direct_latch/D rise |
| cold | kit | fall | setup | 3 | 9.72 | 72.8 | u_direct_latch to u_direct_capture/D rise |
| cold | kit | fall | hold | 3 | 10.85 | 80.7 | u_latch to u_latch_capture/D rise |
| cold | ours | rise | setup | 16 | 6.51 | 81.8 | u_n2 to u_n22/D fall |
| cold | ours | rise | hold | 14 | -3.18 | -32.0 | u_n3 to u_latch/D fall |
| cold | ours | fall | setup | 3 | 9.45 | 70.8 | u_direct_latch to u_direct_capture/D rise |
| cold | ours | fall | hold | 3 | 10.40 | 77.4 | u_latch to u_latch_capture/D rise |

## hot, sky130_fd_sc_hd__tt_100C_1v80 (kit)

| check | launch | startpoint | endpoint | chosen as | STA arrival | STA required | STA slack | ngspice arrival | ngspice required | ngspice slack | STA delay | ngspice delay | error (%) | error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | rise | u_n6 | u_latch/D rise | worst | 0.7067 | 2.5697 | 1.8630 | 0.7662 | 2.5730 | 1.8068 | 0.7067 | 0.7662 | -7.77 | -59.5 |
| setup | rise | u_direct_launch | u_direct_latch/D rise | worst, direct | 0.3244 | 2.5697 | 2.2453 | 0.3230 | 2.5730 | 2.2500 | 0.3244 | 0.3230 | 0.43 | 1.4 |
| setup | rise | u_direct_launch | u_direct_latch/D fall | direct | 0.3179 | 2.5697 | 2.2517 | 0.3306 | 2.5730 | 2.2424 | 0.3179 | 0.3306 | -3.85 | -12.7 |
| setup | rise | u_n6 | u_n22/D fall | worst | 0.6449 | 4.9764 | 4.3316 | 0.6763 | 4.9719 | 4.2956 | 0.6449 | 0.6763 | -4.64 | -31.4 |
| setup | fall | u_latch | u_latch_capture/D fall | worst | 2.8495 | 4.7847 | 1.9352 | 2.8669 | 4.7851 | 1.9183 | 0.3495 | 0.3669 | -4.73 | -17.4 |
| setup | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 2.8489 | 4.9803 | 2.1314 | 2.8682 | 4.9782 | 2.1101 | 0.3489 | 0.3682 | -5.23 | -19.3 |
| setup | fall | u_direct_latch | u_direct_capture/D rise | direct | 2.8780 | 5.0559 | 2.1779 | 2.8902 | 5.0529 | 2.1627 | 0.3780 | 0.3902 | -3.12 | -12.2 |
| hold | rise | u_direct_launch | u_direct_latch/D fall | worst, direct | 0.3179 | 0.0693 | 0.2486 | 0.3306 | 0.0596 | 0.2711 | 0.3179 | 0.3306 | -3.85 | -12.7 |
| hold | rise | u_n1 | u_n22/D rise | worst | 0.4413 | 0.0865 | 0.3548 | 0.4590 | 0.0809 | 0.3781 | 0.4413 | 0.4590 | -3.86 | -17.7 |
| hold | rise | u_n7 | u_latch/D fall | worst | 0.4296 | 0.0674 | 0.3622 | 0.4556 | 0.0556 | 0.4000 | 0.4296 | 0.4556 | -5.70 | -26.0 |
| hold | rise | u_direct_launch | u_direct_latch/D rise | direct | 0.3244 | -0.0953 | 0.4196 | 0.3230 | -0.1052 | 0.4282 | 0.3244 | 0.3230 | 0.43 | 1.4 |
| hold | fall | u_direct_latch | u_direct_capture/D rise | worst, direct | 2.8780 | 0.0852 | 2.7928 | 2.8902 | 0.0823 | 2.8079 | 0.3780 | 0.3902 | -3.12 | -12.2 |
| hold | fall | u_direct_latch | u_direct_capture/D fall | direct | 2.8489 | 0.0519 | 2.7970 | 2.8682 | 0.0498 | 2.8183 | 0.3489 | 0.3682 | -5.23 | -19.3 |
| hold | fall | u_latch | u_latch_capture/D rise | worst | 2.8788 | -0.1137 | 2.9924 | 2.8869 | -0.1135 | 3.0004 | 0.3788 | 0.3869 | -2.08 | -8.1 |

## hot, dicorel_tt_100C_1v80 (ours, with the kit's for the rest)

| check | launch | startpoint | endpoint | chosen as | STA arrival | STA required | STA slack | ngspice arrival | ngspice required | ngspice slack | STA delay | ngspice delay | error (%) | error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | rise | u_n6 | u_latch/D rise | worst, our cells | 0.7620 | 2.5697 | 1.8077 | 0.7662 | 2.5730 | 1.8068 | 0.7620 | 0.7662 | -0.55 | -4.2 |
| setup | rise | u_n6 | u_latch/D rise | our cells | 0.7432 | 2.5697 | 1.8265 | 0.7483 | 2.5730 | 1.8248 | 0.7432 | 0.7483 | -0.68 | -5.1 |
| setup | rise | u_n6 | u_latch/D fall | our cells | 0.6723 | 2.5697 | 1.8974 | 0.6796 | 2.5730 | 1.8934 | 0.6723 | 0.6796 | -1.07 | -7.3 |
| setup | rise | u_n2 | u_latch/D fall | our cells | 0.6602 | 2.5697 | 1.9095 | 0.6582 | 2.5730 | 1.9148 | 0.6602 | 0.6582 | 0.30 | 2.0 |
| setup | rise | u_n6 | u_latch/D fall | our cells | 0.6470 | 2.5697 | 1.9227 | 0.6522 | 2.5730 | 1.9208 | 0.6470 | 0.6522 | -0.80 | -5.2 |
| setup | rise | u_n3 | u_latch/D fall | our cells | 0.6065 | 2.5697 | 1.9632 | 0.6166 | 2.5730 | 1.9564 | 0.6065 | 0.6166 | -1.64 | -10.1 |
| setup | rise | u_n3 | u_latch/D rise | our cells | 0.5944 | 2.5697 | 1.9753 | 0.5966 | 2.5730 | 1.9765 | 0.5944 | 0.5966 | -0.36 | -2.2 |
| setup | rise | u_n3 | u_latch/D fall | our cells | 0.5812 | 2.5697 | 1.9885 | 0.5898 | 2.5730 | 1.9832 | 0.5812 | 0.5898 | -1.47 | -8.6 |
| setup | rise | u_n3 | u_latch/D rise | our cells | 0.5755 | 2.5697 | 1.9942 | 0.5786 | 2.5730 | 1.9944 | 0.5755 | 0.5786 | -0.54 | -3.1 |
| setup | rise | u_n2 | u_latch/D rise | our cells | 0.5701 | 2.5697 | 1.9995 | 0.5743 | 2.5730 | 1.9987 | 0.5701 | 0.5743 | -0.74 | -4.2 |
| setup | rise | u_n7 | u_latch/D rise | our cells | 0.4601 | 2.5697 | 2.1096 | 0.4670 | 2.5730 | 2.1061 | 0.4601 | 0.4670 | -1.47 | -6.9 |
| setup | rise | u_n7 | u_latch/D fall | our cells | 0.4572 | 2.5697 | 2.1124 | 0.4556 | 2.5730 | 2.1174 | 0.4572 | 0.4556 | 0.36 | 1.6 |
| setup | rise | u_direct_launch | u_direct_latch/D fall | worst, direct, our cells | 0.3315 | 2.5697 | 2.2381 | 0.3306 | 2.5730 | 2.2424 | 0.3315 | 0.3306 | 0.27 | 0.9 |
| setup | rise | u_direct_launch | u_direct_latch/D rise | direct, our cells | 0.3246 | 2.5697 | 2.2450 | 0.3230 | 2.5730 | 2.2500 | 0.3246 | 0.3230 | 0.49 | 1.6 |
| setup | rise | u_n6 | u_n22/D rise | worst, our cells | 0.7686 | 5.0169 | 4.2483 | 0.7718 | 5.0137 | 4.2419 | 0.7686 | 0.7718 | -0.41 | -3.2 |
| setup | rise | u_n6 | u_n22/D fall | our cells | 0.6712 | 4.9748 | 4.3036 | 0.6763 | 4.9730 | 4.2967 | 0.6712 | 0.6763 | -0.75 | -5.1 |
| setup | rise | u_n2 | u_n22/D fall | our cells | 0.6591 | 4.9748 | 4.3157 | 0.6549 | 4.9733 | 4.3183 | 0.6591 | 0.6549 | 0.64 | 4.2 |
| setup | rise | u_n3 | u_n22/D fall | our cells | 0.6053 | 4.9748 | 4.3694 | 0.6143 | 4.9731 | 4.3588 | 0.6053 | 0.6143 | -1.46 | -9.0 |
| setup | rise | u_n3 | u_n22/D rise | our cells | 0.6009 | 5.0169 | 4.4160 | 0.6021 | 5.0137 | 4.4116 | 0.6009 | 0.6021 | -0.20 | -1.2 |
| setup | rise | u_n2 | u_n22/D rise | our cells | 0.5767 | 5.0169 | 4.4402 | 0.5799 | 5.0137 | 4.4339 | 0.5767 | 0.5799 | -0.55 | -3.2 |
| setup | rise | u_n3 | u_n22/D fall | our cells | 0.4695 | 4.9748 | 4.5053 | 0.4699 | 4.9730 | 4.5031 | 0.4695 | 0.4699 | -0.08 | -0.4 |
| setup | rise | u_n1 | u_n22/D fall | our cells | 0.4594 | 4.9748 | 4.5154 | 0.4634 | 4.9728 | 4.5095 | 0.4594 | 0.4634 | -0.85 | -4.0 |
| setup | rise | u_n3 | u_n22/D rise | our cells | 0.4803 | 5.0169 | 4.5366 | 0.4835 | 5.0164 | 4.5329 | 0.4803 | 0.4835 | -0.67 | -3.2 |
| setup | rise | u_n1 | u_n22/D rise | our cells | 0.4547 | 5.0169 | 4.5622 | 0.4590 | 5.0165 | 4.5575 | 0.4547 | 0.4590 | -0.94 | -4.3 |
| setup | fall | u_latch | u_latch_capture/D fall | worst | 2.8484 | 4.7307 | 1.8823 | 2.8669 | 4.7308 | 1.8639 | 0.3484 | 0.3669 | -5.03 | -18.5 |
| setup | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 2.8480 | 4.9804 | 2.1324 | 2.8682 | 4.9792 | 2.1111 | 0.3480 | 0.3682 | -5.48 | -20.2 |
| setup | fall | u_direct_latch | u_direct_capture/D rise | direct | 2.8766 | 5.0205 | 2.1439 | 2.8902 | 5.0181 | 2.1279 | 0.3766 | 0.3902 | -3.48 | -13.6 |
| hold | rise | u_direct_launch | u_direct_latch/D fall | worst, direct, our cells | 0.3315 | 0.0692 | 0.2624 | 0.3306 | 0.0596 | 0.2711 | 0.3315 | 0.3306 | 0.27 | 0.9 |
| hold | rise | u_n1 | u_n22/D rise | worst, our cells | 0.4525 | 0.0756 | 0.3768 | 0.4590 | 0.0726 | 0.3864 | 0.4525 | 0.4590 | -1.42 | -6.5 |
| hold | rise | u_n1 | u_n22/D fall | our cells | 0.4574 | 0.0753 | 0.3821 | 0.4634 | 0.0723 | 0.3911 | 0.4574 | 0.4634 | -1.28 | -6.0 |
| hold | rise | u_n7 | u_latch/D fall | worst, our cells | 0.4550 | 0.0661 | 0.3889 | 0.4556 | 0.0556 | 0.4000 | 0.4550 | 0.4556 | -0.13 | -0.6 |
| hold | rise | u_n3 | u_n22/D fall | our cells | 0.4675 | 0.0753 | 0.3922 | 0.4699 | 0.0724 | 0.3974 | 0.4675 | 0.4699 | -0.50 | -2.4 |
| hold | rise | u_n3 | u_n22/D rise | our cells | 0.4780 | 0.0756 | 0.4024 | 0.4835 | 0.0725 | 0.4110 | 0.4780 | 0.4835 | -1.14 | -5.5 |
| hold | rise | u_direct_launch | u_direct_latch/D rise | direct, our cells | 0.3246 | -0.0960 | 0.4207 | 0.3230 | -0.1052 | 0.4282 | 0.3246 | 0.3230 | 0.49 | 1.6 |
| hold | rise | u_n2 | u_n22/D rise | our cells | 0.5757 | 0.0756 | 0.5000 | 0.5799 | 0.0700 | 0.5098 | 0.5757 | 0.5799 | -0.72 | -4.2 |
| hold | rise | u_n3 | u_latch/D fall | our cells | 0.5771 | 0.0661 | 0.5111 | 0.5898 | 0.0554 | 0.5344 | 0.5771 | 0.5898 | -2.16 | -12.7 |
| hold | rise | u_n3 | u_n22/D rise | our cells | 0.5979 | 0.0756 | 0.5222 | 0.6021 | 0.0700 | 0.5321 | 0.5979 | 0.6021 | -0.70 | -4.2 |
| hold | rise | u_n3 | u_n22/D fall | our cells | 0.6017 | 0.0753 | 0.5264 | 0.6143 | 0.0726 | 0.5417 | 0.6017 | 0.6143 | -2.05 | -12.6 |
| hold | rise | u_n3 | u_latch/D fall | our cells | 0.6024 | 0.0661 | 0.5363 | 0.6166 | 0.0530 | 0.5636 | 0.6024 | 0.6166 | -2.30 | -14.2 |
| hold | rise | u_n7 | u_latch/D rise | our cells | 0.4589 | -0.0964 | 0.5553 | 0.4670 | -0.1072 | 0.5742 | 0.4589 | 0.4670 | -1.73 | -8.1 |
| hold | rise | u_n6 | u_latch/D fall | our cells | 0.6429 | 0.0661 | 0.5769 | 0.6522 | 0.0554 | 0.5968 | 0.6429 | 0.6522 | -1.43 | -9.3 |
| hold | rise | u_n2 | u_n22/D fall | our cells | 0.6572 | 0.0753 | 0.5819 | 0.6549 | 0.0727 | 0.5822 | 0.6572 | 0.6549 | 0.35 | 2.3 |
| hold | rise | u_n2 | u_latch/D fall | our cells | 0.6579 | 0.0661 | 0.5918 | 0.6582 | 0.0533 | 0.6049 | 0.6579 | 0.6582 | -0.04 | -0.3 |
| hold | rise | u_n6 | u_n22/D fall | our cells | 0.6675 | 0.0753 | 0.5922 | 0.6763 | 0.0725 | 0.6038 | 0.6675 | 0.6763 | -1.30 | -8.8 |
| hold | rise | u_n6 | u_latch/D fall | our cells | 0.6682 | 0.0661 | 0.6021 | 0.6796 | 0.0530 | 0.6266 | 0.6682 | 0.6796 | -1.68 | -11.4 |
| hold | rise | u_n2 | u_latch/D rise | our cells | 0.5691 | -0.0964 | 0.6656 | 0.5743 | -0.1070 | 0.6813 | 0.5691 | 0.5743 | -0.91 | -5.2 |
| hold | rise | u_n3 | u_latch/D rise | our cells | 0.5724 | -0.0964 | 0.6688 | 0.5786 | -0.1073 | 0.6859 | 0.5724 | 0.5786 | -1.07 | -6.2 |
| hold | rise | u_n3 | u_latch/D rise | our cells | 0.5913 | -0.0964 | 0.6878 | 0.5966 | -0.1070 | 0.7036 | 0.5913 | 0.5966 | -0.88 | -5.3 |
| hold | rise | u_n6 | u_n22/D rise | our cells | 0.7655 | 0.0756 | 0.6899 | 0.7718 | 0.0699 | 0.7018 | 0.7655 | 0.7718 | -0.81 | -6.3 |
| hold | rise | u_n6 | u_latch/D rise | our cells | 0.7401 | -0.0964 | 0.8365 | 0.7483 | -0.1073 | 0.8555 | 0.7401 | 0.7483 | -1.09 | -8.2 |
| hold | rise | u_n6 | u_latch/D rise | our cells | 0.7590 | -0.0964 | 0.8554 | 0.7662 | -0.1070 | 0.8733 | 0.7590 | 0.7662 | -0.95 | -7.2 |
| hold | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 2.8480 | 0.0795 | 2.7685 | 2.8682 | 0.0782 | 2.7899 | 0.3480 | 0.3682 | -5.48 | -20.2 |
| hold | fall | u_direct_latch | u_direct_capture/D rise | direct | 2.8766 | 0.0765 | 2.8001 | 2.8902 | 0.0741 | 2.8161 | 0.3766 | 0.3902 | -3.48 | -13.6 |
| hold | fall | u_latch | u_latch_capture/D rise | worst | 2.8772 | -0.1128 | 2.9900 | 2.8869 | -0.1131 | 3.0000 | 0.3772 | 0.3869 | -2.50 | -9.7 |

## cold, sky130_fd_sc_hd__ss_n40C_1v60 (kit)

| check | launch | startpoint | endpoint | chosen as | STA arrival | STA required | STA slack | ngspice arrival | ngspice required | ngspice slack | STA delay | ngspice delay | error (%) | error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | rise | u_n6 | u_latch/D rise | worst | 1.5205 | 2.6248 | 1.1043 | 1.4467 | 2.6247 | 1.1780 | 1.5205 | 1.4467 | 5.10 | 73.8 |
| setup | rise | u_direct_launch | u_direct_latch/D rise | worst, direct | 0.6963 | 2.6248 | 1.9286 | 0.5724 | 2.6247 | 2.0524 | 0.6963 | 0.5724 | 21.65 | 123.9 |
| setup | rise | u_direct_launch | u_direct_latch/D fall | direct | 0.6048 | 2.6248 | 2.0201 | 0.6146 | 2.6247 | 2.0102 | 0.6048 | 0.6146 | -1.59 | -9.8 |
| setup | rise | u_n2 | u_n22/D fall | worst | 1.3516 | 4.7050 | 3.3534 | 1.2572 | 4.6713 | 3.4141 | 1.3516 | 1.2572 | 7.51 | 94.4 |
| setup | fall | u_latch | u_latch_capture/D fall | worst | 3.1566 | 4.3462 | 1.1897 | 3.1672 | 4.3490 | 1.1818 | 0.6566 | 0.6672 | -1.59 | -10.6 |
| setup | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 3.1559 | 4.7121 | 1.5562 | 3.1670 | 4.6798 | 1.5128 | 0.6559 | 0.6670 | -1.67 | -11.1 |
| setup | fall | u_direct_latch | u_direct_capture/D rise | direct | 3.3224 | 5.0684 | 1.7461 | 3.2496 | 5.0356 | 1.7860 | 0.8224 | 0.7496 | 9.72 | 72.8 |
| hold | rise | u_direct_launch | u_direct_latch/D fall | worst, direct | 0.6048 | 0.0978 | 0.5070 | 0.6146 | 0.0798 | 0.5348 | 0.6048 | 0.6146 | -1.59 | -9.8 |
| hold | rise | u_n7 | u_latch/D fall | worst | 0.8227 | 0.0941 | 0.7287 | 0.8261 | 0.0746 | 0.7516 | 0.8227 | 0.8261 | -0.41 | -3.4 |
| hold | rise | u_n1 | u_n22/D rise | worst | 0.9228 | 0.1589 | 0.7639 | 0.7998 | 0.1222 | 0.6776 | 0.9228 | 0.7998 | 15.38 | 123.0 |
| hold | rise | u_direct_launch | u_direct_latch/D rise | direct | 0.6963 | -0.3148 | 1.0111 | 0.5724 | -0.3341 | 0.9065 | 0.6963 | 0.5724 | 21.65 | 123.9 |
| hold | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 3.1559 | 0.0299 | 3.1260 | 3.1670 | -0.0020 | 3.1690 | 0.6559 | 0.6670 | -1.67 | -11.1 |
| hold | fall | u_direct_latch | u_direct_capture/D rise | direct | 3.3224 | 0.1577 | 3.1647 | 3.2496 | 0.1249 | 3.1247 | 0.8224 | 0.7496 | 9.72 | 72.8 |
| hold | fall | u_latch | u_latch_capture/D rise | worst | 3.3248 | -0.2045 | 3.5293 | 3.2441 | -0.2016 | 3.4457 | 0.8248 | 0.7441 | 10.85 | 80.7 |

## cold, dicorel_ss_n40C_1v60 (ours, with the kit's for the rest)

| check | launch | startpoint | endpoint | chosen as | STA arrival | STA required | STA slack | ngspice arrival | ngspice required | ngspice slack | STA delay | ngspice delay | error (%) | error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | rise | u_n6 | u_latch/D rise | worst | 1.5060 | 2.6248 | 1.1188 | 1.4467 | 2.6247 | 1.1780 | 1.5060 | 1.4467 | 4.10 | 59.3 |
| setup | rise | u_n3 | u_latch/D rise | our cells | 1.0467 | 2.6248 | 1.5781 | 1.0664 | 2.6247 | 1.5583 | 1.0467 | 1.0664 | -1.85 | -19.7 |
| setup | rise | u_n3 | u_latch/D fall | our cells | 1.0346 | 2.6248 | 1.5903 | 1.0574 | 2.6247 | 1.5673 | 1.0346 | 1.0574 | -2.16 | -22.8 |
| setup | rise | u_n3 | u_latch/D rise | our cells | 1.0330 | 2.6248 | 1.5918 | 1.0472 | 2.6247 | 1.5776 | 1.0330 | 1.0472 | -1.35 | -14.2 |
| setup | rise | u_n3 | u_latch/D fall | our cells | 0.9839 | 2.6248 | 1.6409 | 1.0063 | 2.6247 | 1.6184 | 0.9839 | 1.0063 | -2.23 | -22.4 |
| setup | rise | u_n7 | u_latch/D fall | our cells | 0.8230 | 2.6248 | 1.8018 | 0.8261 | 2.6247 | 1.7986 | 0.8230 | 0.8261 | -0.38 | -3.1 |
| setup | rise | u_n7 | u_latch/D rise | our cells | 0.7976 | 2.6248 | 1.8272 | 0.8145 | 2.6247 | 1.8102 | 0.7976 | 0.8145 | -2.08 | -16.9 |
| setup | rise | u_direct_launch | u_direct_latch/D fall | worst, direct, our cells | 0.6140 | 2.6248 | 2.0108 | 0.6146 | 2.6247 | 2.0102 | 0.6140 | 0.6146 | -0.09 | -0.6 |
| setup | rise | u_direct_launch | u_direct_latch/D rise | direct, our cells | 0.5731 | 2.6248 | 2.0517 | 0.5724 | 2.6247 | 2.0524 | 0.5731 | 0.5724 | 0.13 | 0.7 |
| setup | rise | u_n2 | u_n22/D fall | worst | 1.3390 | 4.7498 | 3.4108 | 1.2572 | 4.7145 | 3.4574 | 1.3390 | 1.2572 | 6.51 | 81.8 |
| setup | rise | u_n3 | u_n22/D fall | our cells | 1.0370 | 4.7498 | 3.7128 | 1.0556 | 4.7145 | 3.6590 | 1.0370 | 1.0556 | -1.76 | -18.6 |
| setup | rise | u_n3 | u_n22/D fall | our cells | 0.8382 | 4.7498 | 3.9116 | 0.8441 | 4.7134 | 3.8693 | 0.8382 | 0.8441 | -0.70 | -5.9 |
| setup | rise | u_n1 | u_n22/D fall | our cells | 0.8341 | 4.7498 | 3.9157 | 0.8412 | 4.7131 | 3.8719 | 0.8341 | 0.8412 | -0.84 | -7.1 |
| setup | rise | u_n3 | u_n22/D rise | our cells | 1.0618 | 5.0141 | 3.9523 | 1.0798 | 4.9788 | 3.8990 | 1.0618 | 1.0798 | -1.67 | -18.0 |
| setup | rise | u_n3 | u_n22/D rise | our cells | 0.8367 | 5.0141 | 4.1774 | 0.8508 | 4.9825 | 4.1317 | 0.8367 | 0.8508 | -1.66 | -14.1 |
| setup | rise | u_n1 | u_n22/D rise | our cells | 0.7863 | 5.0141 | 4.2278 | 0.7998 | 4.9827 | 4.1829 | 0.7863 | 0.7998 | -1.68 | -13.5 |
| setup | fall | u_latch | u_latch_capture/D fall | worst | 3.1560 | 4.2010 | 1.0450 | 3.1672 | 4.2036 | 1.0364 | 0.6560 | 0.6672 | -1.68 | -11.2 |
| setup | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 3.1555 | 4.7553 | 1.5998 | 3.1670 | 4.7231 | 1.5560 | 0.6555 | 0.6670 | -1.73 | -11.5 |
| setup | fall | u_direct_latch | u_direct_capture/D rise | direct | 3.3204 | 5.0190 | 1.6987 | 3.2496 | 4.9853 | 1.7358 | 0.8204 | 0.7496 | 9.45 | 70.8 |
| hold | rise | u_direct_launch | u_direct_latch/D fall | worst, direct, our cells | 0.6140 | 0.0996 | 0.5144 | 0.6146 | 0.0798 | 0.5348 | 0.6140 | 0.6146 | -0.09 | -0.6 |
| hold | rise | u_n1 | u_n22/D rise | worst, our cells | 0.7806 | 0.1494 | 0.6313 | 0.7998 | 0.1147 | 0.6851 | 0.7806 | 0.7998 | -2.40 | -19.2 |
| hold | rise | u_n1 | u_n22/D fall | our cells | 0.8300 | 0.1567 | 0.6733 | 0.8412 | 0.1194 | 0.7218 | 0.8300 | 0.8412 | -1.33 | -11.2 |
| hold | rise | u_n3 | u_n22/D fall | our cells | 0.8341 | 0.1567 | 0.6774 | 0.8441 | 0.1196 | 0.7245 | 0.8341 | 0.8441 | -1.19 | -10.0 |
| hold | rise | u_n3 | u_n22/D rise | our cells | 0.8310 | 0.1494 | 0.6816 | 0.8508 | 0.1145 | 0.7363 | 0.8310 | 0.8508 | -2.33 | -19.8 |
| hold | rise | u_n7 | u_latch/D fall | worst, our cells | 0.8190 | 0.0961 | 0.7229 | 0.8261 | 0.0746 | 0.7516 | 0.8190 | 0.8261 | -0.86 | -7.1 |
| hold | rise | u_n3 | u_n22/D fall | our cells | 1.0274 | 0.1567 | 0.8707 | 1.0556 | 0.1206 | 0.9350 | 1.0274 | 1.0556 | -2.67 | -28.2 |
| hold | rise | u_n3 | u_latch/D fall | our cells | 0.9743 | 0.0961 | 0.8782 | 1.0063 | 0.0745 | 0.9319 | 0.9743 | 1.0063 | -3.18 | -32.0 |
| hold | rise | u_direct_launch | u_direct_latch/D rise | direct, our cells | 0.5731 | -0.3151 | 0.8882 | 0.5724 | -0.3341 | 0.9065 | 0.5731 | 0.5724 | 0.13 | 0.7 |
| hold | rise | u_n3 | u_n22/D rise | our cells | 1.0539 | 0.1494 | 0.9045 | 1.0798 | 0.1111 | 0.9687 | 1.0539 | 1.0798 | -2.40 | -25.9 |
| hold | rise | u_n3 | u_latch/D fall | our cells | 1.0248 | 0.0961 | 0.9287 | 1.0574 | 0.0680 | 0.9895 | 1.0248 | 1.0574 | -3.09 | -32.6 |
| hold | rise | u_n7 | u_latch/D rise | our cells | 0.7952 | -0.3162 | 1.1113 | 0.8145 | -0.3394 | 1.1539 | 0.7952 | 0.8145 | -2.37 | -19.3 |
| hold | rise | u_n3 | u_latch/D rise | our cells | 1.0264 | -0.3162 | 1.3426 | 1.0472 | -0.3394 | 1.3866 | 1.0264 | 1.0472 | -1.98 | -20.8 |
| hold | rise | u_n3 | u_latch/D rise | our cells | 1.0389 | -0.3162 | 1.3551 | 1.0664 | -0.3372 | 1.4037 | 1.0389 | 1.0664 | -2.58 | -27.5 |
| hold | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 3.1555 | 0.1598 | 2.9957 | 3.1670 | 0.1277 | 3.0393 | 0.6555 | 0.6670 | -1.73 | -11.5 |
| hold | fall | u_direct_latch | u_direct_capture/D rise | direct | 3.3204 | 0.1506 | 3.1698 | 3.2496 | 0.1171 | 3.1325 | 0.8204 | 0.7496 | 9.45 | 70.8 |
| hold | fall | u_latch | u_latch_capture/D rise | worst | 3.3215 | -0.1880 | 3.5095 | 3.2441 | -0.1869 | 3.4310 | 0.8215 | 0.7441 | 10.40 | 77.4 |

## Path gate

76 rows of our Liberty run only through our cells. The worst is -3.18% (-32.0 ps), hold u_n3 to u_latch/D fall at cold.
Every one is within 10%.

## Paths not gated

Paths of our Liberty that pass a cell our Liberty does not hold yet are reported
and not gated, because their arrival takes the kit's tables for that cell.

- hot setup u_latch to u_latch_capture/D fall: through clkinv_1, dlxtp_1
- hot setup u_direct_latch to u_direct_capture/D fall: through clkinv_1, dlxtp_1
- hot setup u_direct_latch to u_direct_capture/D rise: through clkinv_1, dlxtp_1
- hot hold u_direct_latch to u_direct_capture/D fall: through clkinv_1, dlxtp_1
- hot hold u_latch to u_latch_capture/D rise: through clkinv_1, dlxtp_1
- hot hold u_direct_latch to u_direct_capture/D rise: through clkinv_1, dlxtp_1
- cold setup u_latch to u_latch_capture/D fall: through clkinv_1, dlxtp_1
- cold setup u_n6 to u_latch/D rise: through dfrtp_4
- cold setup u_direct_latch to u_direct_capture/D fall: through clkinv_1, dlxtp_1
- cold setup u_n2 to u_n22/D fall: through dfrtp_4
- cold setup u_direct_latch to u_direct_capture/D rise: through clkinv_1, dlxtp_1
- cold hold u_direct_latch to u_direct_capture/D fall: through clkinv_1, dlxtp_1
- cold hold u_latch to u_latch_capture/D rise: through clkinv_1, dlxtp_1
- cold hold u_direct_latch to u_direct_capture/D rise: through clkinv_1, dlxtp_1

## Path misses

Rows past 10% that the gate does not hold. Misses of the kit's Liberty are
findings and fail nothing.

| corner | Liberty | check | path | error (%) | error (ps) |
|---|---|---|---|---|---|
| cold | kit | setup | u_direct_launch to u_direct_latch/D rise | 21.65 | 123.9 |
| cold | kit | hold | u_n1 to u_n22/D rise | 15.38 | 123.0 |
| cold | kit | hold | u_latch to u_latch_capture/D rise | 10.85 | 80.7 |
| cold | kit | hold | u_direct_launch to u_direct_latch/D rise | 21.65 | 123.9 |
| cold | ours | hold | u_latch to u_latch_capture/D rise | 10.40 | 77.4 |

## Decks

- hot: 28 path decks and 7 capture clock decks, 2 simulated in this run with 7 s of ngspice, 33 taken from the cache
- hot: arrival less the sum of its stage delays, worst over the path decks: 0.0001 ps
- cold: 20 path decks and 7 capture clock decks, 2 simulated in this run with 5 s of ngspice, 25 taken from the cache
- cold: arrival less the sum of its stage delays, worst over the path decks: 0.0003 ps
