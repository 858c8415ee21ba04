magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797766996
<< checkpaint >>
rect -2048 -2044 14240 2834
<< nwell >>
rect -48 678 12240 834
rect 4108 340 7828 678
rect 9710 370 12240 678
rect 10812 350 12240 370
rect 10812 278 11880 350
<< nmos >>
rect 2948 284 3148 604
rect 3224 284 3250 604
rect 3326 284 3352 604
rect 3428 284 3628 604
rect 3704 284 3904 604
rect 3940 284 3966 604
rect 7958 204 8158 604
rect 8234 204 8434 604
rect 8510 204 8710 604
rect 8888 404 8914 604
rect 8950 404 8976 604
rect 9036 254 9062 604
rect 9242 204 9342 604
rect 9418 204 9518 604
rect 9696 144 9896 304
rect 4244 96 4844 136
rect 10014 140 10214 240
rect 10334 140 10534 240
<< pmos >>
rect 4238 560 4638 660
rect 4816 460 5216 660
rect 5292 460 5692 660
rect 5768 460 6168 660
rect 6244 460 6644 660
rect 6822 402 7222 660
rect 7298 402 7698 660
rect 9772 500 9972 600
rect 10014 500 10214 600
rect 10334 500 10534 600
rect 10576 500 10776 600
rect 10950 340 11750 660
rect 11854 560 11880 660
rect 12058 460 12098 660
<< ndiff >>
rect 2880 590 2948 604
rect 2880 298 2894 590
rect 2926 298 2948 590
rect 2880 284 2948 298
rect 3148 590 3224 604
rect 3148 298 3170 590
rect 3202 298 3224 590
rect 3148 284 3224 298
rect 3250 590 3326 604
rect 3250 298 3272 590
rect 3304 298 3326 590
rect 3250 284 3326 298
rect 3352 590 3428 604
rect 3352 298 3374 590
rect 3406 298 3428 590
rect 3352 284 3428 298
rect 3628 590 3704 604
rect 3628 298 3650 590
rect 3682 298 3704 590
rect 3628 284 3704 298
rect 3904 284 3940 604
rect 3966 590 4034 604
rect 3966 298 3988 590
rect 4020 298 4034 590
rect 7890 590 7958 604
rect 3966 284 4034 298
rect 7890 218 7904 590
rect 7936 218 7958 590
rect 7890 204 7958 218
rect 8158 590 8234 604
rect 8158 218 8180 590
rect 8212 218 8234 590
rect 8158 204 8234 218
rect 8434 590 8510 604
rect 8434 218 8456 590
rect 8488 218 8510 590
rect 8434 204 8510 218
rect 8710 590 8778 604
rect 8710 218 8732 590
rect 8764 218 8778 590
rect 8820 590 8888 604
rect 8820 418 8834 590
rect 8866 418 8888 590
rect 8820 404 8888 418
rect 8914 404 8950 604
rect 8976 404 9036 604
rect 8990 254 9036 404
rect 9062 590 9130 604
rect 9062 268 9084 590
rect 9116 268 9130 590
rect 9062 254 9130 268
rect 9174 590 9242 604
rect 9174 218 9188 590
rect 9220 218 9242 590
rect 8710 204 8778 218
rect 9174 204 9242 218
rect 9342 590 9418 604
rect 9342 218 9364 590
rect 9396 218 9418 590
rect 9342 204 9418 218
rect 9518 590 9586 604
rect 9518 218 9540 590
rect 9572 218 9586 590
rect 9518 204 9586 218
rect 9628 290 9696 304
rect 4170 136 4230 146
rect 9628 158 9642 290
rect 9674 158 9696 290
rect 4858 136 4918 146
rect 9628 144 9696 158
rect 9896 290 9964 304
rect 9896 158 9918 290
rect 9950 158 9964 290
rect 10014 294 10214 308
rect 10014 262 10028 294
rect 10200 262 10214 294
rect 10014 240 10214 262
rect 10334 294 10534 308
rect 10334 262 10348 294
rect 10520 262 10534 294
rect 10334 240 10534 262
rect 9896 144 9964 158
rect 4170 132 4244 136
rect 4170 100 4184 132
rect 4216 100 4244 132
rect 4170 96 4244 100
rect 4844 132 4918 136
rect 4844 100 4872 132
rect 4904 100 4918 132
rect 4844 96 4918 100
rect 4170 86 4230 96
rect 4858 86 4918 96
rect 10014 118 10214 140
rect 10014 86 10028 118
rect 10200 86 10214 118
rect 10014 72 10214 86
rect 10334 118 10534 140
rect 10334 86 10348 118
rect 10520 86 10534 118
rect 10334 72 10534 86
<< pdiff >>
rect 4170 646 4238 660
rect 4170 574 4184 646
rect 4216 574 4238 646
rect 4170 560 4238 574
rect 4638 646 4706 660
rect 4638 574 4660 646
rect 4692 574 4706 646
rect 4638 560 4706 574
rect 4748 646 4816 660
rect 4748 474 4762 646
rect 4794 474 4816 646
rect 4748 460 4816 474
rect 5216 646 5292 660
rect 5216 474 5238 646
rect 5270 474 5292 646
rect 5216 460 5292 474
rect 5692 646 5768 660
rect 5692 474 5714 646
rect 5746 474 5768 646
rect 5692 460 5768 474
rect 6168 646 6244 660
rect 6168 474 6190 646
rect 6222 474 6244 646
rect 6168 460 6244 474
rect 6644 646 6712 660
rect 6644 474 6666 646
rect 6698 474 6712 646
rect 6644 460 6712 474
rect 6754 646 6822 660
rect 6754 416 6768 646
rect 6800 416 6822 646
rect 6754 402 6822 416
rect 7222 646 7298 660
rect 7222 416 7244 646
rect 7276 416 7298 646
rect 7222 402 7298 416
rect 7698 646 7766 660
rect 7698 416 7720 646
rect 7752 416 7766 646
rect 9772 654 9972 668
rect 9772 622 9786 654
rect 9958 622 9972 654
rect 7698 402 7766 416
rect 9772 600 9972 622
rect 10014 654 10214 668
rect 10014 622 10028 654
rect 10200 622 10214 654
rect 10014 600 10214 622
rect 10334 654 10534 668
rect 10334 622 10348 654
rect 10520 622 10534 654
rect 10334 600 10534 622
rect 10576 654 10776 668
rect 12130 660 12166 684
rect 10576 622 10590 654
rect 10762 622 10776 654
rect 10576 600 10776 622
rect 10882 646 10950 660
rect 9772 478 9972 500
rect 9772 446 9786 478
rect 9958 446 9972 478
rect 9772 432 9972 446
rect 10014 478 10214 500
rect 10014 446 10028 478
rect 10200 446 10214 478
rect 10014 432 10214 446
rect 10334 478 10534 500
rect 10334 446 10348 478
rect 10520 446 10534 478
rect 10334 432 10534 446
rect 10576 478 10776 500
rect 10576 446 10590 478
rect 10762 446 10776 478
rect 10576 432 10776 446
rect 10882 354 10896 646
rect 10928 354 10950 646
rect 10882 340 10950 354
rect 11750 646 11854 660
rect 11750 354 11772 646
rect 11804 560 11854 646
rect 11880 646 11948 660
rect 11880 574 11902 646
rect 11934 574 11948 646
rect 11880 560 11948 574
rect 11990 646 12058 660
rect 11804 354 11818 560
rect 11750 340 11818 354
rect 11990 474 12004 646
rect 12036 474 12058 646
rect 11990 460 12058 474
rect 12098 646 12166 660
rect 12098 474 12120 646
rect 12152 474 12166 646
rect 12098 460 12166 474
rect 12130 436 12166 460
<< ndiffc >>
rect 2894 298 2926 590
rect 3170 298 3202 590
rect 3272 298 3304 590
rect 3374 298 3406 590
rect 3650 298 3682 590
rect 3988 298 4020 590
rect 7904 218 7936 590
rect 8180 218 8212 590
rect 8456 218 8488 590
rect 8732 218 8764 590
rect 8834 418 8866 590
rect 9084 268 9116 590
rect 9188 218 9220 590
rect 9364 218 9396 590
rect 9540 218 9572 590
rect 9642 158 9674 290
rect 9918 158 9950 290
rect 10028 262 10200 294
rect 10348 262 10520 294
rect 4184 100 4216 132
rect 4872 100 4904 132
rect 10028 86 10200 118
rect 10348 86 10520 118
<< pdiffc >>
rect 4184 574 4216 646
rect 4660 574 4692 646
rect 4762 474 4794 646
rect 5238 474 5270 646
rect 5714 474 5746 646
rect 6190 474 6222 646
rect 6666 474 6698 646
rect 6768 416 6800 646
rect 7244 416 7276 646
rect 7720 416 7752 646
rect 9786 622 9958 654
rect 10028 622 10200 654
rect 10348 622 10520 654
rect 10590 622 10762 654
rect 9786 446 9958 478
rect 10028 446 10200 478
rect 10348 446 10520 478
rect 10590 446 10762 478
rect 10896 354 10928 646
rect 11772 354 11804 646
rect 11902 574 11934 646
rect 12004 474 12036 646
rect 12120 474 12152 646
<< psubdiff >>
rect 0 16 12192 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7424 16
rect 7456 -16 7520 16
rect 7552 -16 7616 16
rect 7648 -16 7712 16
rect 7744 -16 7808 16
rect 7840 -16 7904 16
rect 7936 -16 8000 16
rect 8032 -16 8096 16
rect 8128 -16 8192 16
rect 8224 -16 8288 16
rect 8320 -16 8384 16
rect 8416 -16 8480 16
rect 8512 -16 8576 16
rect 8608 -16 8672 16
rect 8704 -16 8768 16
rect 8800 -16 8864 16
rect 8896 -16 8960 16
rect 8992 -16 9056 16
rect 9088 -16 9152 16
rect 9184 -16 9248 16
rect 9280 -16 9344 16
rect 9376 -16 9440 16
rect 9472 -16 9536 16
rect 9568 -16 9632 16
rect 9664 -16 9728 16
rect 9760 -16 9824 16
rect 9856 -16 9920 16
rect 9952 -16 10016 16
rect 10048 -16 10112 16
rect 10144 -16 10208 16
rect 10240 -16 10304 16
rect 10336 -16 10400 16
rect 10432 -16 10496 16
rect 10528 -16 10592 16
rect 10624 -16 10688 16
rect 10720 -16 10784 16
rect 10816 -16 10880 16
rect 10912 -16 10976 16
rect 11008 -16 11072 16
rect 11104 -16 11168 16
rect 11200 -16 11264 16
rect 11296 -16 11360 16
rect 11392 -16 11456 16
rect 11488 -16 11552 16
rect 11584 -16 11648 16
rect 11680 -16 11744 16
rect 11776 -16 11840 16
rect 11872 -16 11936 16
rect 11968 -16 12032 16
rect 12064 -16 12128 16
rect 12160 -16 12192 16
rect 0 -30 12192 -16
<< nsubdiff >>
rect 0 772 12192 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4640 772
rect 4672 740 4736 772
rect 4768 740 4832 772
rect 4864 740 4928 772
rect 4960 740 5024 772
rect 5056 740 5120 772
rect 5152 740 5216 772
rect 5248 740 5312 772
rect 5344 740 5408 772
rect 5440 740 5504 772
rect 5536 740 5600 772
rect 5632 740 5696 772
rect 5728 740 5792 772
rect 5824 740 5888 772
rect 5920 740 5984 772
rect 6016 740 6080 772
rect 6112 740 6176 772
rect 6208 740 6272 772
rect 6304 740 6368 772
rect 6400 740 6464 772
rect 6496 740 6560 772
rect 6592 740 6656 772
rect 6688 740 6752 772
rect 6784 740 6848 772
rect 6880 740 6944 772
rect 6976 740 7040 772
rect 7072 740 7136 772
rect 7168 740 7232 772
rect 7264 740 7328 772
rect 7360 740 7424 772
rect 7456 740 7520 772
rect 7552 740 7616 772
rect 7648 740 7712 772
rect 7744 740 7808 772
rect 7840 740 7904 772
rect 7936 740 8000 772
rect 8032 740 8096 772
rect 8128 740 8192 772
rect 8224 740 8288 772
rect 8320 740 8384 772
rect 8416 740 8480 772
rect 8512 740 8576 772
rect 8608 740 8672 772
rect 8704 740 8768 772
rect 8800 740 8864 772
rect 8896 740 8960 772
rect 8992 740 9056 772
rect 9088 740 9152 772
rect 9184 740 9248 772
rect 9280 740 9344 772
rect 9376 740 9440 772
rect 9472 740 9536 772
rect 9568 740 9632 772
rect 9664 740 9728 772
rect 9760 740 9824 772
rect 9856 740 9920 772
rect 9952 740 10016 772
rect 10048 740 10112 772
rect 10144 740 10208 772
rect 10240 740 10304 772
rect 10336 740 10400 772
rect 10432 740 10496 772
rect 10528 740 10592 772
rect 10624 740 10688 772
rect 10720 740 10784 772
rect 10816 740 10880 772
rect 10912 740 10976 772
rect 11008 740 11072 772
rect 11104 740 11168 772
rect 11200 740 11264 772
rect 11296 740 11360 772
rect 11392 740 11456 772
rect 11488 740 11552 772
rect 11584 740 11648 772
rect 11680 740 11744 772
rect 11776 740 11840 772
rect 11872 740 11936 772
rect 11968 740 12032 772
rect 12064 740 12128 772
rect 12160 740 12192 772
rect 0 726 12192 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
rect 3488 -16 3520 16
rect 3584 -16 3616 16
rect 3680 -16 3712 16
rect 3776 -16 3808 16
rect 3872 -16 3904 16
rect 3968 -16 4000 16
rect 4064 -16 4096 16
rect 4160 -16 4192 16
rect 4256 -16 4288 16
rect 4352 -16 4384 16
rect 4448 -16 4480 16
rect 4544 -16 4576 16
rect 4640 -16 4672 16
rect 4736 -16 4768 16
rect 4832 -16 4864 16
rect 4928 -16 4960 16
rect 5024 -16 5056 16
rect 5120 -16 5152 16
rect 5216 -16 5248 16
rect 5312 -16 5344 16
rect 5408 -16 5440 16
rect 5504 -16 5536 16
rect 5600 -16 5632 16
rect 5696 -16 5728 16
rect 5792 -16 5824 16
rect 5888 -16 5920 16
rect 5984 -16 6016 16
rect 6080 -16 6112 16
rect 6176 -16 6208 16
rect 6272 -16 6304 16
rect 6368 -16 6400 16
rect 6464 -16 6496 16
rect 6560 -16 6592 16
rect 6656 -16 6688 16
rect 6752 -16 6784 16
rect 6848 -16 6880 16
rect 6944 -16 6976 16
rect 7040 -16 7072 16
rect 7136 -16 7168 16
rect 7232 -16 7264 16
rect 7328 -16 7360 16
rect 7424 -16 7456 16
rect 7520 -16 7552 16
rect 7616 -16 7648 16
rect 7712 -16 7744 16
rect 7808 -16 7840 16
rect 7904 -16 7936 16
rect 8000 -16 8032 16
rect 8096 -16 8128 16
rect 8192 -16 8224 16
rect 8288 -16 8320 16
rect 8384 -16 8416 16
rect 8480 -16 8512 16
rect 8576 -16 8608 16
rect 8672 -16 8704 16
rect 8768 -16 8800 16
rect 8864 -16 8896 16
rect 8960 -16 8992 16
rect 9056 -16 9088 16
rect 9152 -16 9184 16
rect 9248 -16 9280 16
rect 9344 -16 9376 16
rect 9440 -16 9472 16
rect 9536 -16 9568 16
rect 9632 -16 9664 16
rect 9728 -16 9760 16
rect 9824 -16 9856 16
rect 9920 -16 9952 16
rect 10016 -16 10048 16
rect 10112 -16 10144 16
rect 10208 -16 10240 16
rect 10304 -16 10336 16
rect 10400 -16 10432 16
rect 10496 -16 10528 16
rect 10592 -16 10624 16
rect 10688 -16 10720 16
rect 10784 -16 10816 16
rect 10880 -16 10912 16
rect 10976 -16 11008 16
rect 11072 -16 11104 16
rect 11168 -16 11200 16
rect 11264 -16 11296 16
rect 11360 -16 11392 16
rect 11456 -16 11488 16
rect 11552 -16 11584 16
rect 11648 -16 11680 16
rect 11744 -16 11776 16
rect 11840 -16 11872 16
rect 11936 -16 11968 16
rect 12032 -16 12064 16
rect 12128 -16 12160 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
rect 2816 740 2848 772
rect 2912 740 2944 772
rect 3008 740 3040 772
rect 3104 740 3136 772
rect 3200 740 3232 772
rect 3296 740 3328 772
rect 3392 740 3424 772
rect 3488 740 3520 772
rect 3584 740 3616 772
rect 3680 740 3712 772
rect 3776 740 3808 772
rect 3872 740 3904 772
rect 3968 740 4000 772
rect 4064 740 4096 772
rect 4160 740 4192 772
rect 4256 740 4288 772
rect 4352 740 4384 772
rect 4448 740 4480 772
rect 4544 740 4576 772
rect 4640 740 4672 772
rect 4736 740 4768 772
rect 4832 740 4864 772
rect 4928 740 4960 772
rect 5024 740 5056 772
rect 5120 740 5152 772
rect 5216 740 5248 772
rect 5312 740 5344 772
rect 5408 740 5440 772
rect 5504 740 5536 772
rect 5600 740 5632 772
rect 5696 740 5728 772
rect 5792 740 5824 772
rect 5888 740 5920 772
rect 5984 740 6016 772
rect 6080 740 6112 772
rect 6176 740 6208 772
rect 6272 740 6304 772
rect 6368 740 6400 772
rect 6464 740 6496 772
rect 6560 740 6592 772
rect 6656 740 6688 772
rect 6752 740 6784 772
rect 6848 740 6880 772
rect 6944 740 6976 772
rect 7040 740 7072 772
rect 7136 740 7168 772
rect 7232 740 7264 772
rect 7328 740 7360 772
rect 7424 740 7456 772
rect 7520 740 7552 772
rect 7616 740 7648 772
rect 7712 740 7744 772
rect 7808 740 7840 772
rect 7904 740 7936 772
rect 8000 740 8032 772
rect 8096 740 8128 772
rect 8192 740 8224 772
rect 8288 740 8320 772
rect 8384 740 8416 772
rect 8480 740 8512 772
rect 8576 740 8608 772
rect 8672 740 8704 772
rect 8768 740 8800 772
rect 8864 740 8896 772
rect 8960 740 8992 772
rect 9056 740 9088 772
rect 9152 740 9184 772
rect 9248 740 9280 772
rect 9344 740 9376 772
rect 9440 740 9472 772
rect 9536 740 9568 772
rect 9632 740 9664 772
rect 9728 740 9760 772
rect 9824 740 9856 772
rect 9920 740 9952 772
rect 10016 740 10048 772
rect 10112 740 10144 772
rect 10208 740 10240 772
rect 10304 740 10336 772
rect 10400 740 10432 772
rect 10496 740 10528 772
rect 10592 740 10624 772
rect 10688 740 10720 772
rect 10784 740 10816 772
rect 10880 740 10912 772
rect 10976 740 11008 772
rect 11072 740 11104 772
rect 11168 740 11200 772
rect 11264 740 11296 772
rect 11360 740 11392 772
rect 11456 740 11488 772
rect 11552 740 11584 772
rect 11648 740 11680 772
rect 11744 740 11776 772
rect 11840 740 11872 772
rect 11936 740 11968 772
rect 12032 740 12064 772
rect 12128 740 12160 772
<< poly >>
rect 3018 668 3078 682
rect 120 608 206 642
rect 120 576 134 608
rect 166 576 206 608
rect 120 542 206 576
rect 2656 608 2742 642
rect 3018 640 3032 668
rect 2656 576 2696 608
rect 2728 576 2742 608
rect 2948 636 3032 640
rect 3064 640 3078 668
rect 3498 668 3558 682
rect 3498 640 3512 668
rect 3064 636 3148 640
rect 2948 604 3148 636
rect 3224 604 3250 640
rect 3326 604 3352 640
rect 3428 636 3512 640
rect 3544 640 3558 668
rect 3774 668 3834 682
rect 3774 640 3788 668
rect 3544 636 3628 640
rect 3428 604 3628 636
rect 3704 636 3788 640
rect 3820 640 3834 668
rect 4238 660 4638 696
rect 4816 660 5216 696
rect 5292 660 5692 696
rect 5768 660 6168 696
rect 6244 660 6644 696
rect 6822 660 7222 696
rect 7298 660 7698 696
rect 8028 668 8088 682
rect 3820 636 3904 640
rect 3704 604 3904 636
rect 3940 604 3966 640
rect 2656 542 2742 576
rect 120 472 206 506
rect 120 440 134 472
rect 166 440 206 472
rect 120 406 206 440
rect 2656 472 2742 506
rect 2656 440 2696 472
rect 2728 440 2742 472
rect 2656 406 2742 440
rect 120 336 206 370
rect 120 304 134 336
rect 166 304 206 336
rect 120 270 206 304
rect 2656 336 2742 370
rect 2656 304 2696 336
rect 2728 304 2742 336
rect 2656 270 2742 304
rect 4238 388 4638 560
rect 4816 388 5216 460
rect 5292 388 5692 460
rect 5768 388 6168 460
rect 6244 388 6644 460
rect 8028 640 8042 668
rect 7958 636 8042 640
rect 8074 640 8088 668
rect 8304 668 8364 682
rect 8304 640 8318 668
rect 8074 636 8158 640
rect 7958 604 8158 636
rect 8234 636 8318 640
rect 8350 640 8364 668
rect 8580 668 8640 682
rect 8580 640 8594 668
rect 8350 636 8434 640
rect 8234 604 8434 636
rect 8510 636 8594 640
rect 8626 640 8640 668
rect 8888 668 9062 682
rect 8626 636 8710 640
rect 8510 604 8710 636
rect 8888 636 8959 668
rect 8991 636 9062 668
rect 9262 668 9322 682
rect 9262 640 9276 668
rect 8888 618 9062 636
rect 8888 604 8914 618
rect 8950 604 8976 618
rect 9036 604 9062 618
rect 9242 636 9276 640
rect 9308 640 9322 668
rect 9438 668 9498 682
rect 9438 640 9452 668
rect 9308 636 9342 640
rect 9242 604 9342 636
rect 9418 636 9452 640
rect 9484 640 9498 668
rect 9484 636 9518 640
rect 9418 604 9518 636
rect 6822 388 7222 402
rect 7298 388 7698 402
rect 4238 374 7698 388
rect 4238 342 5238 374
rect 5270 342 7698 374
rect 4238 328 7698 342
rect 2948 248 3148 284
rect 3224 266 3250 284
rect 3326 266 3352 284
rect 3224 252 3352 266
rect 120 200 206 234
rect 120 168 134 200
rect 166 168 206 200
rect 120 134 206 168
rect 2656 200 2742 234
rect 3224 220 3272 252
rect 3304 220 3352 252
rect 3428 248 3628 284
rect 3704 248 3904 284
rect 3940 266 3966 284
rect 3940 252 4034 266
rect 3224 206 3352 220
rect 3940 220 3988 252
rect 4020 220 4034 252
rect 3940 206 4034 220
rect 2656 168 2696 200
rect 2728 168 2742 200
rect 4280 200 4340 214
rect 8888 368 8914 404
rect 8950 368 8976 404
rect 9036 218 9062 254
rect 10950 660 11750 696
rect 11854 660 11880 696
rect 12058 660 12098 696
rect 9698 566 9772 600
rect 9698 534 9712 566
rect 9744 534 9772 566
rect 9698 500 9772 534
rect 9972 500 10014 600
rect 10214 500 10250 600
rect 10298 500 10334 600
rect 10534 500 10576 600
rect 10776 566 10850 600
rect 10776 534 10804 566
rect 10836 534 10850 566
rect 10776 500 10850 534
rect 9696 304 9896 340
rect 10950 326 11750 340
rect 11854 326 11880 560
rect 12058 426 12098 460
rect 12048 412 12108 426
rect 12048 380 12062 412
rect 12094 380 12108 412
rect 12048 366 12108 380
rect 10950 312 11880 326
rect 4280 172 4294 200
rect 2656 134 2742 168
rect 4244 168 4294 172
rect 4326 172 4340 200
rect 4326 168 4844 172
rect 7958 168 8158 204
rect 8234 168 8434 204
rect 8510 168 8710 204
rect 9242 168 9342 204
rect 9418 168 9518 204
rect 4244 136 4844 168
rect 10950 280 11312 312
rect 11344 280 11880 312
rect 10950 266 11880 280
rect 9696 112 9896 144
rect 9978 140 10014 240
rect 10214 206 10334 240
rect 10214 174 10258 206
rect 10290 174 10334 206
rect 10214 140 10334 174
rect 10534 140 10570 240
rect 9696 108 9780 112
rect 4244 60 4844 96
rect 9766 80 9780 108
rect 9812 108 9896 112
rect 9812 80 9826 108
rect 9766 66 9826 80
<< polycont >>
rect 134 576 166 608
rect 2696 576 2728 608
rect 3032 636 3064 668
rect 3512 636 3544 668
rect 3788 636 3820 668
rect 134 440 166 472
rect 2696 440 2728 472
rect 134 304 166 336
rect 2696 304 2728 336
rect 8042 636 8074 668
rect 8318 636 8350 668
rect 8594 636 8626 668
rect 8959 636 8991 668
rect 9276 636 9308 668
rect 9452 636 9484 668
rect 5238 342 5270 374
rect 134 168 166 200
rect 3272 220 3304 252
rect 3988 220 4020 252
rect 2696 168 2728 200
rect 9712 534 9744 566
rect 10804 534 10836 566
rect 12062 380 12094 412
rect 4294 168 4326 200
rect 11312 280 11344 312
rect 10258 174 10290 206
rect 9780 80 9812 112
<< ppolyres >>
rect 206 542 2656 642
rect 206 406 2656 506
rect 206 270 2656 370
rect 206 134 2656 234
<< metal1 >>
rect 0 772 12192 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4640 772
rect 4672 740 4736 772
rect 4768 740 4832 772
rect 4864 740 4928 772
rect 4960 740 5024 772
rect 5056 740 5120 772
rect 5152 740 5216 772
rect 5248 740 5312 772
rect 5344 740 5408 772
rect 5440 740 5504 772
rect 5536 740 5600 772
rect 5632 740 5696 772
rect 5728 740 5792 772
rect 5824 740 5888 772
rect 5920 740 5984 772
rect 6016 740 6080 772
rect 6112 740 6176 772
rect 6208 740 6272 772
rect 6304 740 6368 772
rect 6400 740 6464 772
rect 6496 740 6560 772
rect 6592 740 6656 772
rect 6688 740 6752 772
rect 6784 740 6848 772
rect 6880 740 6944 772
rect 6976 740 7040 772
rect 7072 740 7136 772
rect 7168 740 7232 772
rect 7264 740 7328 772
rect 7360 740 7424 772
rect 7456 740 7520 772
rect 7552 740 7616 772
rect 7648 740 7712 772
rect 7744 740 7808 772
rect 7840 740 7904 772
rect 7936 740 8000 772
rect 8032 740 8096 772
rect 8128 740 8192 772
rect 8224 740 8288 772
rect 8320 740 8384 772
rect 8416 740 8480 772
rect 8512 740 8576 772
rect 8608 740 8672 772
rect 8704 740 8768 772
rect 8800 740 8864 772
rect 8896 740 8960 772
rect 8992 740 9056 772
rect 9088 740 9152 772
rect 9184 740 9248 772
rect 9280 740 9344 772
rect 9376 740 9440 772
rect 9472 740 9536 772
rect 9568 740 9632 772
rect 9664 740 9728 772
rect 9760 740 9824 772
rect 9856 740 9920 772
rect 9952 740 10016 772
rect 10048 740 10112 772
rect 10144 740 10208 772
rect 10240 740 10304 772
rect 10336 740 10400 772
rect 10432 740 10496 772
rect 10528 740 10592 772
rect 10624 740 10688 772
rect 10720 740 10784 772
rect 10816 740 10880 772
rect 10912 740 10976 772
rect 11008 740 11072 772
rect 11104 740 11168 772
rect 11200 740 11264 772
rect 11296 740 11360 772
rect 11392 740 11456 772
rect 11488 740 11552 772
rect 11584 740 11648 772
rect 11680 740 11744 772
rect 11776 740 11840 772
rect 11872 740 11936 772
rect 11968 740 12032 772
rect 12064 740 12128 772
rect 12160 740 12192 772
rect 0 712 12192 740
rect 2686 608 2738 712
rect 3022 636 3032 668
rect 3064 636 3512 668
rect 3544 636 3788 668
rect 3820 636 4020 668
rect 124 576 134 608
rect 166 576 176 608
rect 2686 576 2696 608
rect 2728 576 2738 608
rect 2894 590 2926 600
rect 124 472 176 576
rect 124 440 134 472
rect 166 440 176 472
rect 2686 440 2696 472
rect 2728 440 2738 472
rect 2686 336 2738 440
rect 124 304 134 336
rect 166 304 176 336
rect 2686 304 2696 336
rect 2728 304 2738 336
rect 124 200 176 304
rect 124 168 134 200
rect 166 168 176 200
rect 2683 205 2741 229
rect 2683 165 2692 205
rect 2732 165 2741 205
rect 2683 164 2741 165
rect 2894 44 2926 298
rect 3170 590 3202 600
rect 3272 590 3304 600
rect 3259 541 3272 542
rect 3374 590 3406 600
rect 3304 541 3317 542
rect 3259 501 3268 541
rect 3308 501 3317 541
rect 3259 500 3272 501
rect 3170 120 3202 298
rect 3304 500 3317 501
rect 3272 288 3304 298
rect 3262 220 3272 252
rect 3304 220 3314 252
rect 3262 206 3314 220
rect 3259 205 3317 206
rect 3259 165 3268 205
rect 3308 165 3317 205
rect 3259 164 3317 165
rect 3374 120 3406 298
rect 3170 88 3406 120
rect 3650 590 3682 600
rect 3988 590 4020 636
rect 3975 457 3988 458
rect 4184 646 4216 656
rect 4020 457 4033 458
rect 3975 417 3984 457
rect 4024 417 4033 457
rect 3975 416 3988 417
rect 3650 44 3682 298
rect 4020 416 4033 417
rect 3988 288 4020 298
rect 3978 220 3988 252
rect 4020 220 4030 252
rect 3978 206 4030 220
rect 3975 205 4033 206
rect 3975 165 3984 205
rect 4024 165 4033 205
rect 3975 164 4033 165
rect 4184 200 4216 574
rect 4660 646 4692 712
rect 4660 564 4692 574
rect 4762 646 4794 712
rect 4762 464 4794 474
rect 5238 646 5270 656
rect 5238 390 5270 474
rect 5714 646 5746 712
rect 5714 464 5746 474
rect 6190 646 6222 656
rect 6190 458 6222 474
rect 6666 646 6698 712
rect 6666 464 6698 474
rect 6768 646 6800 656
rect 6177 457 6235 458
rect 6177 417 6186 457
rect 6226 417 6235 457
rect 6177 416 6235 417
rect 5224 374 5284 390
rect 5224 342 5238 374
rect 5270 342 5284 374
rect 5224 326 5284 342
rect 6190 206 6222 416
rect 6768 276 6800 416
rect 7244 646 7276 712
rect 8949 668 9001 712
rect 7244 406 7276 416
rect 7720 646 7752 656
rect 7720 276 7752 416
rect 7904 636 8042 668
rect 8074 636 8318 668
rect 8350 636 8594 668
rect 8626 636 8636 668
rect 8949 636 8959 668
rect 8991 636 9001 668
rect 9264 636 9276 668
rect 9308 636 9320 668
rect 7904 590 7936 636
rect 6768 244 7904 276
rect 7904 208 7936 218
rect 8180 590 8212 600
rect 8456 590 8488 600
rect 8443 289 8456 290
rect 8732 590 8764 600
rect 8488 289 8501 290
rect 8443 249 8452 289
rect 8492 249 8501 289
rect 8443 248 8456 249
rect 4281 205 4339 206
rect 4281 200 4290 205
rect 4184 168 4290 200
rect 4184 132 4216 168
rect 4281 165 4290 168
rect 4330 165 4339 205
rect 4281 164 4339 165
rect 6177 205 6235 206
rect 6177 165 6186 205
rect 6226 165 6235 205
rect 6177 164 6235 165
rect 4174 100 4184 132
rect 4216 100 4226 132
rect 4862 100 4872 132
rect 4904 100 4914 132
rect 4872 44 4904 100
rect 8180 44 8212 218
rect 8488 248 8501 249
rect 8456 208 8488 218
rect 8834 590 8866 600
rect 8834 290 8866 418
rect 9084 590 9116 600
rect 9071 373 9084 374
rect 9188 590 9220 600
rect 9175 457 9188 458
rect 9264 542 9320 636
rect 9440 636 9452 668
rect 9484 636 9496 668
rect 9364 590 9396 600
rect 9263 541 9321 542
rect 9263 501 9272 541
rect 9312 501 9321 541
rect 9263 500 9321 501
rect 9220 457 9233 458
rect 9175 417 9184 457
rect 9224 417 9233 457
rect 9175 416 9188 417
rect 9116 373 9129 374
rect 9071 333 9080 373
rect 9120 333 9129 373
rect 9071 332 9084 333
rect 8821 289 8879 290
rect 8821 249 8830 289
rect 8870 249 8879 289
rect 9116 332 9129 333
rect 9084 258 9116 268
rect 8821 248 8879 249
rect 8732 44 8764 218
rect 9220 416 9233 417
rect 9351 289 9364 290
rect 9440 374 9496 636
rect 9776 654 9968 712
rect 9776 622 9786 654
rect 9958 622 9968 654
rect 10018 654 10210 712
rect 10018 622 10028 654
rect 10200 622 10210 654
rect 10338 654 10530 712
rect 10338 622 10348 654
rect 10520 622 10530 654
rect 10580 654 10772 712
rect 10580 622 10590 654
rect 10762 622 10772 654
rect 10896 646 10928 712
rect 9540 590 9572 600
rect 9439 373 9497 374
rect 9439 333 9448 373
rect 9488 333 9497 373
rect 9439 332 9497 333
rect 9396 289 9409 290
rect 9351 249 9360 289
rect 9400 249 9409 289
rect 9351 248 9364 249
rect 9188 208 9220 218
rect 9396 248 9409 249
rect 9364 208 9396 218
rect 9572 534 9712 566
rect 9744 534 9754 566
rect 9702 478 9754 534
rect 10794 534 10804 566
rect 10836 534 10846 566
rect 10794 478 10846 534
rect 9702 446 9786 478
rect 9958 446 9968 478
rect 10018 446 10028 478
rect 10200 446 10210 478
rect 10338 446 10348 478
rect 10520 446 10530 478
rect 10580 446 10590 478
rect 10762 446 10846 478
rect 9642 290 9674 300
rect 9918 290 9950 300
rect 10074 294 10126 446
rect 10338 294 10390 446
rect 10645 417 10654 446
rect 10694 417 10703 446
rect 10645 416 10703 417
rect 10896 344 10928 354
rect 11772 646 11804 712
rect 11902 646 11934 656
rect 12004 646 12036 656
rect 11934 600 12004 632
rect 11902 564 11934 574
rect 12004 427 12036 474
rect 12120 646 12152 712
rect 12120 464 12152 474
rect 12004 412 12108 427
rect 12004 380 12062 412
rect 12094 380 12108 412
rect 12004 374 12108 380
rect 11772 344 11804 354
rect 11991 373 12108 374
rect 11991 333 12000 373
rect 12040 365 12108 373
rect 12040 333 12049 365
rect 11991 332 12049 333
rect 11298 312 11358 328
rect 9629 289 9642 290
rect 9674 289 9687 290
rect 9629 249 9638 289
rect 9678 249 9687 289
rect 9629 248 9642 249
rect 9540 208 9572 218
rect 9674 248 9687 249
rect 9767 205 9825 206
rect 9767 165 9776 205
rect 9816 165 9825 205
rect 9767 164 9825 165
rect 9642 148 9674 158
rect 9768 112 9824 164
rect 9768 80 9780 112
rect 9812 80 9824 112
rect 10018 262 10028 294
rect 10200 262 10210 294
rect 10248 262 10348 294
rect 10520 262 10530 294
rect 11298 280 11312 312
rect 11344 280 11358 312
rect 10071 249 10080 262
rect 10120 249 10129 262
rect 10071 248 10129 249
rect 10248 206 10300 262
rect 10248 174 10258 206
rect 10290 174 10300 206
rect 9918 44 9950 158
rect 11298 121 11358 280
rect 10018 86 10028 118
rect 10200 86 10210 118
rect 10018 44 10210 86
rect 10338 86 10348 118
rect 10520 86 10530 118
rect 10338 44 10530 86
rect 11298 81 11308 121
rect 11348 81 11358 121
rect 11298 80 11358 81
rect 0 16 12192 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7424 16
rect 7456 -16 7520 16
rect 7552 -16 7616 16
rect 7648 -16 7712 16
rect 7744 -16 7808 16
rect 7840 -16 7904 16
rect 7936 -16 8000 16
rect 8032 -16 8096 16
rect 8128 -16 8192 16
rect 8224 -16 8288 16
rect 8320 -16 8384 16
rect 8416 -16 8480 16
rect 8512 -16 8576 16
rect 8608 -16 8672 16
rect 8704 -16 8768 16
rect 8800 -16 8864 16
rect 8896 -16 8960 16
rect 8992 -16 9056 16
rect 9088 -16 9152 16
rect 9184 -16 9248 16
rect 9280 -16 9344 16
rect 9376 -16 9440 16
rect 9472 -16 9536 16
rect 9568 -16 9632 16
rect 9664 -16 9728 16
rect 9760 -16 9824 16
rect 9856 -16 9920 16
rect 9952 -16 10016 16
rect 10048 -16 10112 16
rect 10144 -16 10208 16
rect 10240 -16 10304 16
rect 10336 -16 10400 16
rect 10432 -16 10496 16
rect 10528 -16 10592 16
rect 10624 -16 10688 16
rect 10720 -16 10784 16
rect 10816 -16 10880 16
rect 10912 -16 10976 16
rect 11008 -16 11072 16
rect 11104 -16 11168 16
rect 11200 -16 11264 16
rect 11296 -16 11360 16
rect 11392 -16 11456 16
rect 11488 -16 11552 16
rect 11584 -16 11648 16
rect 11680 -16 11744 16
rect 11776 -16 11840 16
rect 11872 -16 11936 16
rect 11968 -16 12032 16
rect 12064 -16 12128 16
rect 12160 -16 12192 16
rect 0 -44 12192 -16
<< via1 >>
rect 2692 200 2732 205
rect 2692 168 2696 200
rect 2696 168 2728 200
rect 2728 168 2732 200
rect 2692 165 2732 168
rect 3268 501 3272 541
rect 3272 501 3304 541
rect 3304 501 3308 541
rect 3268 165 3308 205
rect 3984 417 3988 457
rect 3988 417 4020 457
rect 4020 417 4024 457
rect 3984 165 4024 205
rect 6186 417 6226 457
rect 8452 249 8456 289
rect 8456 249 8488 289
rect 8488 249 8492 289
rect 4290 200 4330 205
rect 4290 168 4294 200
rect 4294 168 4326 200
rect 4326 168 4330 200
rect 4290 165 4330 168
rect 6186 165 6226 205
rect 9272 501 9312 541
rect 9184 417 9188 457
rect 9188 417 9220 457
rect 9220 417 9224 457
rect 9080 333 9084 373
rect 9084 333 9116 373
rect 9116 333 9120 373
rect 8830 249 8870 289
rect 9448 333 9488 373
rect 9360 249 9364 289
rect 9364 249 9396 289
rect 9396 249 9400 289
rect 10654 446 10694 457
rect 10654 417 10694 446
rect 12000 333 12040 373
rect 9638 249 9642 289
rect 9642 249 9674 289
rect 9674 249 9678 289
rect 9776 165 9816 205
rect 10080 262 10120 289
rect 10080 249 10120 262
rect 11308 81 11348 121
<< metal2 >>
rect 2692 541 2732 542
rect 3259 541 3317 542
rect 9263 541 9321 542
rect 2683 501 3268 541
rect 3308 501 9272 541
rect 9312 501 9321 541
rect 2692 206 2732 501
rect 3259 500 3317 501
rect 9263 500 9321 501
rect 3975 457 4033 458
rect 6177 457 6235 458
rect 3975 417 3984 457
rect 4024 417 6186 457
rect 6226 417 6235 457
rect 3975 416 4033 417
rect 6177 416 6235 417
rect 9175 457 9233 458
rect 10645 457 10703 458
rect 9175 417 9184 457
rect 9224 417 10654 457
rect 10694 417 10703 457
rect 9175 416 9233 417
rect 10645 416 10703 417
rect 9071 373 9129 374
rect 9439 373 9497 374
rect 11991 373 12049 374
rect 9071 333 9080 373
rect 9120 333 9448 373
rect 9488 333 12000 373
rect 12040 333 12049 373
rect 9071 332 9129 333
rect 9439 332 9497 333
rect 11991 332 12049 333
rect 8443 289 8501 290
rect 8821 289 8879 290
rect 8443 249 8452 289
rect 8492 249 8830 289
rect 8870 249 8879 289
rect 8443 248 8501 249
rect 8821 248 8879 249
rect 9351 289 9409 290
rect 9629 289 9687 290
rect 9351 249 9360 289
rect 9400 249 9638 289
rect 9678 249 9687 289
rect 9351 248 9409 249
rect 9629 248 9687 249
rect 10071 289 10129 290
rect 10071 249 10080 289
rect 10120 249 10129 289
rect 10071 248 10129 249
rect 2683 205 2741 206
rect 2683 165 2692 205
rect 2732 165 2741 205
rect 2683 164 2741 165
rect 3259 205 3317 206
rect 3975 205 4033 206
rect 4281 205 4339 206
rect 3259 165 3268 205
rect 3308 165 3984 205
rect 4024 165 4290 205
rect 4330 165 4339 205
rect 3259 164 3317 165
rect 3975 164 4033 165
rect 4281 164 4339 165
rect 6177 205 6235 206
rect 9767 205 9825 206
rect 6177 165 6186 205
rect 6226 165 9776 205
rect 9816 165 9825 205
rect 6177 164 6235 165
rect 9767 164 9825 165
rect 10080 121 10120 248
rect 11299 121 11357 122
rect 10071 81 11308 121
rect 11348 81 11357 121
rect 10080 80 10120 81
rect 11299 80 11357 81
<< labels >>
flabel metal1 0 712 12192 800 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional abutment
flabel metal1 0 -44 12192 44 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional abutment
flabel metal1 5224 326 5284 390 0 FreeSans 160 0 0 0 IREF
port 1 nsew signal input
flabel metal1 8350 636 8382 668 0 FreeSans 160 0 0 0 VBN
port 2 nsew signal output
flabel metal1 11298 264 11358 328 0 FreeSans 160 0 0 0 VBP
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 12192 756
string generated_by mag/fothar_mcml_bias_1.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
