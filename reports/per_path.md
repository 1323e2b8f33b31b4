# Per-path results

Made by `make per-path (bin/dicorel scripts/correlate_paths.tcl -lib_dir lib -out reports/per_path.md)`.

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
| hot | ours | fall | setup | 3 | -5.23 | -19.3 | u_direct_latch to u_direct_capture/D fall |
| hot | ours | fall | hold | 3 | -5.23 | -19.3 | u_direct_latch to u_direct_capture/D fall |
| cold | kit | rise | setup | 4 | 21.65 | 123.9 | u_direct_launch to u_direct_latch/D rise |
| cold | kit | rise | hold | 4 | 21.65 | 123.9 | u_direct_launch to u_direct_latch/D rise |
| cold | kit | fall | setup | 3 | 9.72 | 72.8 | u_direct_latch to u_direct_capture/D rise |
| cold | kit | fall | hold | 3 | 10.85 | 80.7 | u_latch to u_latch_capture/D rise |
| cold | ours | rise | setup | 16 | 6.54 | 82.2 | u_n2 to u_n22/D fall |
| cold | ours | rise | hold | 14 | -3.18 | -32.0 | u_n3 to u_latch/D fall |
| cold | ours | fall | setup | 3 | 9.72 | 72.8 | u_direct_latch to u_direct_capture/D rise |
| cold | ours | fall | hold | 3 | 10.85 | 80.7 | u_latch to u_latch_capture/D rise |

## hot, kit's Liberty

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

## hot, our Liberty with the kit's for the rest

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
| setup | rise | u_n6 | u_n22/D rise | worst, our cells | 0.7700 | 5.0525 | 4.2825 | 0.7718 | 5.0487 | 4.2769 | 0.7700 | 0.7718 | -0.23 | -1.8 |
| setup | rise | u_n6 | u_n22/D fall | our cells | 0.6723 | 4.9744 | 4.3020 | 0.6763 | 4.9719 | 4.2956 | 0.6723 | 0.6763 | -0.59 | -4.0 |
| setup | rise | u_n2 | u_n22/D fall | our cells | 0.6602 | 4.9744 | 4.3141 | 0.6549 | 4.9721 | 4.3172 | 0.6602 | 0.6549 | 0.81 | 5.3 |
| setup | rise | u_n3 | u_n22/D fall | our cells | 0.6065 | 4.9744 | 4.3678 | 0.6143 | 4.9720 | 4.3577 | 0.6065 | 0.6143 | -1.27 | -7.8 |
| setup | rise | u_n3 | u_n22/D rise | our cells | 0.6023 | 5.0525 | 4.4501 | 0.6021 | 5.0487 | 4.4466 | 0.6023 | 0.6021 | 0.04 | 0.2 |
| setup | rise | u_n2 | u_n22/D rise | our cells | 0.5781 | 5.0525 | 4.4743 | 0.5799 | 5.0487 | 4.4689 | 0.5781 | 0.5799 | -0.30 | -1.8 |
| setup | rise | u_n3 | u_n22/D fall | our cells | 0.4706 | 4.9744 | 4.5037 | 0.4699 | 4.9719 | 4.5020 | 0.4706 | 0.4699 | 0.16 | 0.7 |
| setup | rise | u_n1 | u_n22/D fall | our cells | 0.4605 | 4.9744 | 4.5138 | 0.4634 | 4.9717 | 4.5084 | 0.4605 | 0.4634 | -0.62 | -2.9 |
| setup | rise | u_n3 | u_n22/D rise | our cells | 0.4817 | 5.0525 | 4.5708 | 0.4835 | 5.0513 | 4.5677 | 0.4817 | 0.4835 | -0.38 | -1.8 |
| setup | rise | u_n1 | u_n22/D rise | our cells | 0.4561 | 5.0525 | 4.5963 | 0.4590 | 5.0514 | 4.5924 | 0.4561 | 0.4590 | -0.63 | -2.9 |
| setup | fall | u_latch | u_latch_capture/D fall | worst | 2.8495 | 4.7847 | 1.9352 | 2.8669 | 4.7851 | 1.9183 | 0.3495 | 0.3669 | -4.73 | -17.4 |
| setup | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 2.8489 | 4.9803 | 2.1314 | 2.8682 | 4.9782 | 2.1101 | 0.3489 | 0.3682 | -5.23 | -19.3 |
| setup | fall | u_direct_latch | u_direct_capture/D rise | direct | 2.8780 | 5.0559 | 2.1779 | 2.8902 | 5.0529 | 2.1627 | 0.3780 | 0.3902 | -3.12 | -12.2 |
| hold | rise | u_direct_launch | u_direct_latch/D fall | worst, direct, our cells | 0.3315 | 0.0692 | 0.2624 | 0.3306 | 0.0596 | 0.2711 | 0.3315 | 0.3306 | 0.27 | 0.9 |
| hold | rise | u_n1 | u_n22/D rise | worst, our cells | 0.4538 | 0.0844 | 0.3695 | 0.4590 | 0.0809 | 0.3781 | 0.4538 | 0.4590 | -1.14 | -5.2 |
| hold | rise | u_n7 | u_latch/D fall | worst, our cells | 0.4550 | 0.0661 | 0.3889 | 0.4556 | 0.0556 | 0.4000 | 0.4550 | 0.4556 | -0.13 | -0.6 |
| hold | rise | u_n3 | u_n22/D rise | our cells | 0.4794 | 0.0844 | 0.3950 | 0.4835 | 0.0808 | 0.4028 | 0.4794 | 0.4835 | -0.86 | -4.1 |
| hold | rise | u_n1 | u_n22/D fall | our cells | 0.4585 | 0.0473 | 0.4112 | 0.4634 | 0.0434 | 0.4199 | 0.4585 | 0.4634 | -1.05 | -4.9 |
| hold | rise | u_direct_launch | u_direct_latch/D rise | direct, our cells | 0.3246 | -0.0960 | 0.4207 | 0.3230 | -0.1052 | 0.4282 | 0.3246 | 0.3230 | 0.49 | 1.6 |
| hold | rise | u_n3 | u_n22/D fall | our cells | 0.4686 | 0.0473 | 0.4213 | 0.4699 | 0.0436 | 0.4262 | 0.4686 | 0.4699 | -0.27 | -1.3 |
| hold | rise | u_n2 | u_n22/D rise | our cells | 0.5771 | 0.0844 | 0.4927 | 0.5799 | 0.0784 | 0.5015 | 0.5771 | 0.5799 | -0.48 | -2.8 |
| hold | rise | u_n3 | u_latch/D fall | our cells | 0.5771 | 0.0661 | 0.5111 | 0.5898 | 0.0554 | 0.5344 | 0.5771 | 0.5898 | -2.16 | -12.7 |
| hold | rise | u_n3 | u_n22/D rise | our cells | 0.5993 | 0.0844 | 0.5149 | 0.6021 | 0.0784 | 0.5237 | 0.5993 | 0.6021 | -0.46 | -2.8 |
| hold | rise | u_n3 | u_latch/D fall | our cells | 0.6024 | 0.0661 | 0.5363 | 0.6166 | 0.0530 | 0.5636 | 0.6024 | 0.6166 | -2.30 | -14.2 |
| hold | rise | u_n7 | u_latch/D rise | our cells | 0.4589 | -0.0964 | 0.5553 | 0.4670 | -0.1072 | 0.5742 | 0.4589 | 0.4670 | -1.73 | -8.1 |
| hold | rise | u_n3 | u_n22/D fall | our cells | 0.6029 | 0.0473 | 0.5556 | 0.6143 | 0.0437 | 0.5705 | 0.6029 | 0.6143 | -1.85 | -11.4 |
| hold | rise | u_n6 | u_latch/D fall | our cells | 0.6429 | 0.0661 | 0.5769 | 0.6522 | 0.0554 | 0.5968 | 0.6429 | 0.6522 | -1.43 | -9.3 |
| hold | rise | u_n2 | u_latch/D fall | our cells | 0.6579 | 0.0661 | 0.5918 | 0.6582 | 0.0533 | 0.6049 | 0.6579 | 0.6582 | -0.04 | -0.3 |
| hold | rise | u_n6 | u_latch/D fall | our cells | 0.6682 | 0.0661 | 0.6021 | 0.6796 | 0.0530 | 0.6266 | 0.6682 | 0.6796 | -1.68 | -11.4 |
| hold | rise | u_n2 | u_n22/D fall | our cells | 0.6584 | 0.0473 | 0.6111 | 0.6549 | 0.0439 | 0.6110 | 0.6584 | 0.6549 | 0.53 | 3.5 |
| hold | rise | u_n6 | u_n22/D fall | our cells | 0.6687 | 0.0473 | 0.6214 | 0.6763 | 0.0436 | 0.6326 | 0.6687 | 0.6763 | -1.12 | -7.6 |
| hold | rise | u_n2 | u_latch/D rise | our cells | 0.5691 | -0.0964 | 0.6656 | 0.5743 | -0.1070 | 0.6813 | 0.5691 | 0.5743 | -0.91 | -5.2 |
| hold | rise | u_n3 | u_latch/D rise | our cells | 0.5724 | -0.0964 | 0.6688 | 0.5786 | -0.1073 | 0.6859 | 0.5724 | 0.5786 | -1.07 | -6.2 |
| hold | rise | u_n6 | u_n22/D rise | our cells | 0.7670 | 0.0844 | 0.6826 | 0.7718 | 0.0783 | 0.6934 | 0.7670 | 0.7718 | -0.62 | -4.8 |
| hold | rise | u_n3 | u_latch/D rise | our cells | 0.5913 | -0.0964 | 0.6878 | 0.5966 | -0.1070 | 0.7036 | 0.5913 | 0.5966 | -0.88 | -5.3 |
| hold | rise | u_n6 | u_latch/D rise | our cells | 0.7401 | -0.0964 | 0.8365 | 0.7483 | -0.1073 | 0.8555 | 0.7401 | 0.7483 | -1.09 | -8.2 |
| hold | rise | u_n6 | u_latch/D rise | our cells | 0.7590 | -0.0964 | 0.8554 | 0.7662 | -0.1070 | 0.8733 | 0.7590 | 0.7662 | -0.95 | -7.2 |
| hold | fall | u_direct_latch | u_direct_capture/D rise | worst, direct | 2.8780 | 0.0852 | 2.7928 | 2.8902 | 0.0823 | 2.8079 | 0.3780 | 0.3902 | -3.12 | -12.2 |
| hold | fall | u_direct_latch | u_direct_capture/D fall | direct | 2.8489 | 0.0519 | 2.7970 | 2.8682 | 0.0498 | 2.8183 | 0.3489 | 0.3682 | -5.23 | -19.3 |
| hold | fall | u_latch | u_latch_capture/D rise | worst | 2.8788 | -0.1137 | 2.9924 | 2.8869 | -0.1135 | 3.0004 | 0.3788 | 0.3869 | -2.08 | -8.1 |

## cold, kit's Liberty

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

## cold, our Liberty with the kit's for the rest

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
| setup | rise | u_n2 | u_n22/D fall | worst | 1.3394 | 4.7065 | 3.3671 | 1.2572 | 4.6713 | 3.4141 | 1.3394 | 1.2572 | 6.54 | 82.2 |
| setup | rise | u_n3 | u_n22/D fall | our cells | 1.0375 | 4.7065 | 3.6691 | 1.0556 | 4.6713 | 3.6157 | 1.0375 | 1.0556 | -1.71 | -18.1 |
| setup | rise | u_n3 | u_n22/D fall | our cells | 0.8386 | 4.7065 | 3.8679 | 0.8441 | 4.6702 | 3.8260 | 0.8386 | 0.8441 | -0.65 | -5.5 |
| setup | rise | u_n1 | u_n22/D fall | our cells | 0.8345 | 4.7065 | 3.8720 | 0.8412 | 4.6699 | 3.8287 | 0.8345 | 0.8412 | -0.80 | -6.7 |
| setup | rise | u_n3 | u_n22/D rise | our cells | 1.0637 | 5.0630 | 3.9992 | 1.0798 | 5.0284 | 3.9486 | 1.0637 | 1.0798 | -1.49 | -16.1 |
| setup | rise | u_n3 | u_n22/D rise | our cells | 0.8387 | 5.0630 | 4.2243 | 0.8508 | 5.0325 | 4.1817 | 0.8387 | 0.8508 | -1.42 | -12.1 |
| setup | rise | u_n1 | u_n22/D rise | our cells | 0.7883 | 5.0630 | 4.2747 | 0.7998 | 5.0327 | 4.2329 | 0.7883 | 0.7998 | -1.43 | -11.5 |
| setup | fall | u_latch | u_latch_capture/D fall | worst | 3.1566 | 4.3462 | 1.1897 | 3.1672 | 4.3490 | 1.1818 | 0.6566 | 0.6672 | -1.59 | -10.6 |
| setup | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 3.1559 | 4.7121 | 1.5562 | 3.1670 | 4.6798 | 1.5128 | 0.6559 | 0.6670 | -1.67 | -11.1 |
| setup | fall | u_direct_latch | u_direct_capture/D rise | direct | 3.3224 | 5.0684 | 1.7461 | 3.2496 | 5.0356 | 1.7860 | 0.8224 | 0.7496 | 9.72 | 72.8 |
| hold | rise | u_direct_launch | u_direct_latch/D fall | worst, direct, our cells | 0.6140 | 0.0996 | 0.5144 | 0.6146 | 0.0798 | 0.5348 | 0.6140 | 0.6146 | -0.09 | -0.6 |
| hold | rise | u_n1 | u_n22/D rise | worst, our cells | 0.7826 | 0.1564 | 0.6262 | 0.7998 | 0.1222 | 0.6776 | 0.7826 | 0.7998 | -2.15 | -17.2 |
| hold | rise | u_n3 | u_n22/D rise | our cells | 0.8330 | 0.1564 | 0.6766 | 0.8508 | 0.1220 | 0.7288 | 0.8330 | 0.8508 | -2.09 | -17.8 |
| hold | rise | u_n7 | u_latch/D fall | worst, our cells | 0.8190 | 0.0961 | 0.7229 | 0.8261 | 0.0746 | 0.7516 | 0.8190 | 0.8261 | -0.86 | -7.1 |
| hold | rise | u_n1 | u_n22/D fall | our cells | 0.8304 | 0.0264 | 0.8040 | 0.8412 | -0.0112 | 0.8524 | 0.8304 | 0.8412 | -1.28 | -10.8 |
| hold | rise | u_n3 | u_n22/D fall | our cells | 0.8345 | 0.0264 | 0.8081 | 0.8441 | -0.0109 | 0.8550 | 0.8345 | 0.8441 | -1.14 | -9.6 |
| hold | rise | u_n3 | u_latch/D fall | our cells | 0.9743 | 0.0961 | 0.8782 | 1.0063 | 0.0745 | 0.9319 | 0.9743 | 1.0063 | -3.18 | -32.0 |
| hold | rise | u_direct_launch | u_direct_latch/D rise | direct, our cells | 0.5731 | -0.3151 | 0.8882 | 0.5724 | -0.3341 | 0.9065 | 0.5731 | 0.5724 | 0.13 | 0.7 |
| hold | rise | u_n3 | u_n22/D rise | our cells | 1.0558 | 0.1564 | 0.8994 | 1.0798 | 0.1183 | 0.9615 | 1.0558 | 1.0798 | -2.22 | -24.0 |
| hold | rise | u_n3 | u_latch/D fall | our cells | 1.0248 | 0.0961 | 0.9287 | 1.0574 | 0.0680 | 0.9895 | 1.0248 | 1.0574 | -3.09 | -32.6 |
| hold | rise | u_n3 | u_n22/D fall | our cells | 1.0278 | 0.0264 | 1.0014 | 1.0556 | -0.0099 | 1.0654 | 1.0278 | 1.0556 | -2.63 | -27.8 |
| hold | rise | u_n7 | u_latch/D rise | our cells | 0.7952 | -0.3162 | 1.1113 | 0.8145 | -0.3394 | 1.1539 | 0.7952 | 0.8145 | -2.37 | -19.3 |
| hold | rise | u_n3 | u_latch/D rise | our cells | 1.0264 | -0.3162 | 1.3426 | 1.0472 | -0.3394 | 1.3866 | 1.0264 | 1.0472 | -1.98 | -20.8 |
| hold | rise | u_n3 | u_latch/D rise | our cells | 1.0389 | -0.3162 | 1.3551 | 1.0664 | -0.3372 | 1.4037 | 1.0389 | 1.0664 | -2.58 | -27.5 |
| hold | fall | u_direct_latch | u_direct_capture/D fall | worst, direct | 3.1559 | 0.0299 | 3.1260 | 3.1670 | -0.0020 | 3.1690 | 0.6559 | 0.6670 | -1.67 | -11.1 |
| hold | fall | u_direct_latch | u_direct_capture/D rise | direct | 3.3224 | 0.1577 | 3.1647 | 3.2496 | 0.1249 | 3.1247 | 0.8224 | 0.7496 | 9.72 | 72.8 |
| hold | fall | u_latch | u_latch_capture/D rise | worst | 3.3248 | -0.2045 | 3.5293 | 3.2441 | -0.2016 | 3.4457 | 0.8248 | 0.7441 | 10.85 | 80.7 |

## Path gate

76 rows of our Liberty run only through our cells. The worst is -3.18% (-32.0 ps), hold u_n3 to u_latch/D fall at cold.
Every one is within 10%.

## Paths not gated

Paths of our Liberty that pass a cell our Liberty does not hold yet are reported
and not gated, because their arrival takes the kit's tables for that cell.

- hot setup u_latch to u_latch_capture/D fall: through clkinv_1, dlxtp_1
- hot setup u_direct_latch to u_direct_capture/D fall: through clkinv_1, dlxtp_1
- hot setup u_direct_latch to u_direct_capture/D rise: through clkinv_1, dlxtp_1
- hot hold u_direct_latch to u_direct_capture/D rise: through clkinv_1, dlxtp_1
- hot hold u_latch to u_latch_capture/D rise: through clkinv_1, dlxtp_1
- hot hold u_direct_latch to u_direct_capture/D fall: through clkinv_1, dlxtp_1
- cold setup u_n6 to u_latch/D rise: through dfrtp_4
- cold setup u_latch to u_latch_capture/D fall: through clkinv_1, dlxtp_1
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
| cold | ours | hold | u_latch to u_latch_capture/D rise | 10.85 | 80.7 |

## Decks

- hot: 28 path decks and 7 capture clock decks, 7 simulated in this run with 55 s of ngspice, 28 taken from the cache
- hot: arrival less the sum of its stage delays, worst over the path decks: 0.0001 ps
- cold: 20 path decks and 7 capture clock decks, 0 simulated in this run with 0 s of ngspice, 27 taken from the cache
- cold: arrival less the sum of its stage delays, worst over the path decks: 0.0003 ps
