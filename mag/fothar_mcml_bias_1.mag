magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797743141
<< checkpaint >>
rect -2048 -1322 14240 2834
rect -2000 -1650 14240 -1322
rect -2000 -2044 14192 -1650
<< nwell >>
rect -48 678 12240 834
rect 4134 340 7854 678
rect 9650 370 12240 678
rect 10752 350 12240 370
rect 10752 278 11880 350
<< nmos >>
rect 2948 284 3148 604
rect 3224 284 3250 604
rect 3326 284 3352 604
rect 3428 284 3628 604
rect 3704 284 3904 604
rect 3940 284 3966 604
rect 7984 204 8184 604
rect 8260 204 8460 604
rect 8536 204 8736 604
rect 8914 404 8940 604
rect 8976 404 9002 604
rect 9182 204 9282 604
rect 9358 204 9458 604
rect 9636 144 9836 304
rect 4270 96 4870 136
rect 9954 140 10154 240
rect 10274 140 10474 240
<< pmos >>
rect 4264 560 4664 660
rect 4842 460 5242 660
rect 5318 460 5718 660
rect 5794 460 6194 660
rect 6270 460 6670 660
rect 6848 402 7248 660
rect 7324 402 7724 660
rect 9712 500 9912 600
rect 9954 500 10154 600
rect 10274 500 10474 600
rect 10516 500 10716 600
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
rect 7916 590 7984 604
rect 3966 284 4034 298
rect 7916 218 7930 590
rect 7962 218 7984 590
rect 7916 204 7984 218
rect 8184 590 8260 604
rect 8184 218 8206 590
rect 8238 218 8260 590
rect 8184 204 8260 218
rect 8460 590 8536 604
rect 8460 218 8482 590
rect 8514 218 8536 590
rect 8460 204 8536 218
rect 8736 590 8804 604
rect 8736 218 8758 590
rect 8790 218 8804 590
rect 8846 590 8914 604
rect 8846 418 8860 590
rect 8892 418 8914 590
rect 8846 404 8914 418
rect 8940 404 8976 604
rect 9002 590 9070 604
rect 9002 418 9024 590
rect 9056 418 9070 590
rect 9002 404 9070 418
rect 9114 590 9182 604
rect 8736 204 8804 218
rect 9114 218 9128 590
rect 9160 218 9182 590
rect 9114 204 9182 218
rect 9282 590 9358 604
rect 9282 218 9304 590
rect 9336 218 9358 590
rect 9282 204 9358 218
rect 9458 590 9526 604
rect 9458 218 9480 590
rect 9512 218 9526 590
rect 9458 204 9526 218
rect 9568 290 9636 304
rect 4196 136 4256 146
rect 9568 158 9582 290
rect 9614 158 9636 290
rect 4884 136 4944 146
rect 9568 144 9636 158
rect 9836 290 9904 304
rect 9836 158 9858 290
rect 9890 158 9904 290
rect 9954 294 10154 308
rect 9954 262 9968 294
rect 10140 262 10154 294
rect 9954 240 10154 262
rect 10274 294 10474 308
rect 10274 262 10288 294
rect 10460 262 10474 294
rect 10274 240 10474 262
rect 9836 144 9904 158
rect 4196 132 4270 136
rect 4196 100 4210 132
rect 4242 100 4270 132
rect 4196 96 4270 100
rect 4870 132 4944 136
rect 4870 100 4898 132
rect 4930 100 4944 132
rect 4870 96 4944 100
rect 4196 86 4256 96
rect 4884 86 4944 96
rect 9954 118 10154 140
rect 9954 86 9968 118
rect 10140 86 10154 118
rect 9954 72 10154 86
rect 10274 118 10474 140
rect 10274 86 10288 118
rect 10460 86 10474 118
rect 10274 72 10474 86
<< pdiff >>
rect 4196 646 4264 660
rect 4196 574 4210 646
rect 4242 574 4264 646
rect 4196 560 4264 574
rect 4664 646 4732 660
rect 4664 574 4686 646
rect 4718 574 4732 646
rect 4664 560 4732 574
rect 4774 646 4842 660
rect 4774 474 4788 646
rect 4820 474 4842 646
rect 4774 460 4842 474
rect 5242 646 5318 660
rect 5242 474 5264 646
rect 5296 474 5318 646
rect 5242 460 5318 474
rect 5718 646 5794 660
rect 5718 474 5740 646
rect 5772 474 5794 646
rect 5718 460 5794 474
rect 6194 646 6270 660
rect 6194 474 6216 646
rect 6248 474 6270 646
rect 6194 460 6270 474
rect 6670 646 6738 660
rect 6670 474 6692 646
rect 6724 474 6738 646
rect 6670 460 6738 474
rect 6780 646 6848 660
rect 6780 416 6794 646
rect 6826 416 6848 646
rect 6780 402 6848 416
rect 7248 646 7324 660
rect 7248 416 7270 646
rect 7302 416 7324 646
rect 7248 402 7324 416
rect 7724 646 7792 660
rect 7724 416 7746 646
rect 7778 416 7792 646
rect 9712 654 9912 668
rect 9712 622 9726 654
rect 9898 622 9912 654
rect 7724 402 7792 416
rect 9712 600 9912 622
rect 9954 654 10154 668
rect 9954 622 9968 654
rect 10140 622 10154 654
rect 9954 600 10154 622
rect 10274 654 10474 668
rect 10274 622 10288 654
rect 10460 622 10474 654
rect 10274 600 10474 622
rect 10516 654 10716 668
rect 12130 660 12166 684
rect 10516 622 10530 654
rect 10702 622 10716 654
rect 10516 600 10716 622
rect 10882 646 10950 660
rect 9712 478 9912 500
rect 9712 446 9726 478
rect 9898 446 9912 478
rect 9712 432 9912 446
rect 9954 478 10154 500
rect 9954 446 9968 478
rect 10140 446 10154 478
rect 9954 432 10154 446
rect 10274 478 10474 500
rect 10274 446 10288 478
rect 10460 446 10474 478
rect 10274 432 10474 446
rect 10516 478 10716 500
rect 10516 446 10530 478
rect 10702 446 10716 478
rect 10516 432 10716 446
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
rect 7930 218 7962 590
rect 8206 218 8238 590
rect 8482 218 8514 590
rect 8758 218 8790 590
rect 8860 418 8892 590
rect 9024 418 9056 590
rect 9128 218 9160 590
rect 9304 218 9336 590
rect 9480 218 9512 590
rect 9582 158 9614 290
rect 9858 158 9890 290
rect 9968 262 10140 294
rect 10288 262 10460 294
rect 4210 100 4242 132
rect 4898 100 4930 132
rect 9968 86 10140 118
rect 10288 86 10460 118
<< pdiffc >>
rect 4210 574 4242 646
rect 4686 574 4718 646
rect 4788 474 4820 646
rect 5264 474 5296 646
rect 5740 474 5772 646
rect 6216 474 6248 646
rect 6692 474 6724 646
rect 6794 416 6826 646
rect 7270 416 7302 646
rect 7746 416 7778 646
rect 9726 622 9898 654
rect 9968 622 10140 654
rect 10288 622 10460 654
rect 10530 622 10702 654
rect 9726 446 9898 478
rect 9968 446 10140 478
rect 10288 446 10460 478
rect 10530 446 10702 478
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
rect 4264 660 4664 696
rect 4842 660 5242 696
rect 5318 660 5718 696
rect 5794 660 6194 696
rect 6270 660 6670 696
rect 6848 660 7248 696
rect 7324 660 7724 696
rect 8054 668 8114 682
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
rect 4264 388 4664 560
rect 4842 388 5242 460
rect 5318 388 5718 460
rect 5794 388 6194 460
rect 6270 388 6670 460
rect 8054 640 8068 668
rect 7984 636 8068 640
rect 8100 640 8114 668
rect 8330 668 8390 682
rect 8330 640 8344 668
rect 8100 636 8184 640
rect 7984 604 8184 636
rect 8260 636 8344 640
rect 8376 640 8390 668
rect 8606 668 8666 682
rect 8606 640 8620 668
rect 8376 636 8460 640
rect 8260 604 8460 636
rect 8536 636 8620 640
rect 8652 640 8666 668
rect 8914 668 9002 682
rect 8652 636 8736 640
rect 8536 604 8736 636
rect 8914 636 8942 668
rect 8974 636 9002 668
rect 9202 668 9262 682
rect 9202 640 9216 668
rect 8914 618 9002 636
rect 8914 604 8940 618
rect 8976 604 9002 618
rect 9182 636 9216 640
rect 9248 640 9262 668
rect 9378 668 9438 682
rect 9378 640 9392 668
rect 9248 636 9282 640
rect 9182 604 9282 636
rect 9358 636 9392 640
rect 9424 640 9438 668
rect 9424 636 9458 640
rect 9358 604 9458 636
rect 6848 388 7248 402
rect 7324 388 7724 402
rect 4264 374 7724 388
rect 4264 342 5264 374
rect 5296 342 7724 374
rect 4264 328 7724 342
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
rect 4306 200 4366 214
rect 8914 368 8940 404
rect 8976 368 9002 404
rect 10950 660 11750 696
rect 11854 660 11880 696
rect 12058 660 12098 696
rect 9638 566 9712 600
rect 9638 534 9652 566
rect 9684 534 9712 566
rect 9638 500 9712 534
rect 9912 500 9954 600
rect 10154 500 10190 600
rect 10238 500 10274 600
rect 10474 500 10516 600
rect 10716 566 10790 600
rect 10716 534 10744 566
rect 10776 534 10790 566
rect 10716 500 10790 534
rect 9636 304 9836 340
rect 10950 326 11750 340
rect 11854 326 11880 560
rect 12058 426 12098 460
rect 12048 412 12108 426
rect 12048 380 12062 412
rect 12094 380 12108 412
rect 12048 366 12108 380
rect 10950 312 11880 326
rect 4306 172 4320 200
rect 2656 134 2742 168
rect 4270 168 4320 172
rect 4352 172 4366 200
rect 4352 168 4870 172
rect 7984 168 8184 204
rect 8260 168 8460 204
rect 8536 168 8736 204
rect 9182 168 9282 204
rect 9358 168 9458 204
rect 4270 136 4870 168
rect 10950 280 11312 312
rect 11344 280 11880 312
rect 10950 266 11880 280
rect 9636 112 9836 144
rect 9918 140 9954 240
rect 10154 206 10274 240
rect 10154 174 10198 206
rect 10230 174 10274 206
rect 10154 140 10274 174
rect 10474 140 10510 240
rect 9636 108 9720 112
rect 4270 60 4870 96
rect 9706 80 9720 108
rect 9752 108 9836 112
rect 9752 80 9766 108
rect 9706 66 9766 80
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
rect 8068 636 8100 668
rect 8344 636 8376 668
rect 8620 636 8652 668
rect 8942 636 8974 668
rect 9216 636 9248 668
rect 9392 636 9424 668
rect 5264 342 5296 374
rect 134 168 166 200
rect 3272 220 3304 252
rect 3988 220 4020 252
rect 2696 168 2728 200
rect 9652 534 9684 566
rect 10744 534 10776 566
rect 12062 380 12094 412
rect 4320 168 4352 200
rect 11312 280 11344 312
rect 10198 174 10230 206
rect 9720 80 9752 112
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
rect 4210 646 4242 656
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
rect 4210 200 4242 574
rect 4686 646 4718 712
rect 4686 564 4718 574
rect 4788 646 4820 712
rect 4788 464 4820 474
rect 5264 646 5296 656
rect 5264 390 5296 474
rect 5740 646 5772 712
rect 5740 464 5772 474
rect 6216 646 6248 656
rect 6216 458 6248 474
rect 6692 646 6724 712
rect 6692 464 6724 474
rect 6794 646 6826 656
rect 6203 457 6261 458
rect 6203 417 6212 457
rect 6252 417 6261 457
rect 6203 416 6261 417
rect 5250 374 5310 390
rect 5250 342 5264 374
rect 5296 342 5310 374
rect 5250 326 5310 342
rect 6216 206 6248 416
rect 6794 276 6826 416
rect 7270 646 7302 712
rect 8932 668 8984 712
rect 7270 406 7302 416
rect 7746 646 7778 656
rect 7746 276 7778 416
rect 7930 636 8068 668
rect 8100 636 8344 668
rect 8376 636 8620 668
rect 8652 636 8662 668
rect 8932 636 8942 668
rect 8974 636 8984 668
rect 9204 636 9216 668
rect 9248 636 9260 668
rect 7930 590 7962 636
rect 6794 244 7930 276
rect 7930 208 7962 218
rect 8206 590 8238 600
rect 8482 590 8514 600
rect 8469 289 8482 290
rect 8758 590 8790 600
rect 8514 289 8527 290
rect 8469 249 8478 289
rect 8518 249 8527 289
rect 8469 248 8482 249
rect 4307 205 4365 206
rect 4307 200 4316 205
rect 4210 168 4316 200
rect 4210 132 4242 168
rect 4307 165 4316 168
rect 4356 165 4365 205
rect 4307 164 4365 165
rect 6203 205 6261 206
rect 6203 165 6212 205
rect 6252 165 6261 205
rect 6203 164 6261 165
rect 4200 100 4210 132
rect 4242 100 4252 132
rect 4888 100 4898 132
rect 4930 100 4940 132
rect 4898 44 4930 100
rect 8206 44 8238 218
rect 8514 248 8527 249
rect 8482 208 8514 218
rect 8860 590 8892 600
rect 8860 290 8892 418
rect 9024 590 9056 600
rect 9128 590 9160 600
rect 9024 374 9056 418
rect 9115 457 9128 458
rect 9204 542 9260 636
rect 9380 636 9392 668
rect 9424 636 9436 668
rect 9304 590 9336 600
rect 9203 541 9261 542
rect 9203 501 9212 541
rect 9252 501 9261 541
rect 9203 500 9261 501
rect 9160 457 9173 458
rect 9115 417 9124 457
rect 9164 417 9173 457
rect 9115 416 9128 417
rect 9011 373 9069 374
rect 9011 333 9020 373
rect 9060 333 9069 373
rect 9011 332 9069 333
rect 8847 289 8905 290
rect 8847 249 8856 289
rect 8896 249 8905 289
rect 8847 248 8905 249
rect 8758 44 8790 218
rect 9160 416 9173 417
rect 9291 289 9304 290
rect 9380 374 9436 636
rect 9716 654 9908 712
rect 9716 622 9726 654
rect 9898 622 9908 654
rect 9958 654 10150 712
rect 9958 622 9968 654
rect 10140 622 10150 654
rect 10278 654 10470 712
rect 10278 622 10288 654
rect 10460 622 10470 654
rect 10520 654 10712 712
rect 10520 622 10530 654
rect 10702 622 10712 654
rect 10896 646 10928 712
rect 9480 590 9512 600
rect 9379 373 9437 374
rect 9379 333 9388 373
rect 9428 333 9437 373
rect 9379 332 9437 333
rect 9336 289 9349 290
rect 9291 249 9300 289
rect 9340 249 9349 289
rect 9291 248 9304 249
rect 9128 208 9160 218
rect 9336 248 9349 249
rect 9304 208 9336 218
rect 9512 534 9652 566
rect 9684 534 9694 566
rect 9642 478 9694 534
rect 10734 534 10744 566
rect 10776 534 10786 566
rect 10734 478 10786 534
rect 9642 446 9726 478
rect 9898 446 9908 478
rect 9958 446 9968 478
rect 10140 446 10150 478
rect 10278 446 10288 478
rect 10460 446 10470 478
rect 10520 446 10530 478
rect 10702 446 10786 478
rect 9582 290 9614 300
rect 9858 290 9890 300
rect 10014 294 10066 446
rect 10278 294 10330 446
rect 10585 417 10594 446
rect 10634 417 10643 446
rect 10585 416 10643 417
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
rect 9569 289 9582 290
rect 9614 289 9627 290
rect 9569 249 9578 289
rect 9618 249 9627 289
rect 9569 248 9582 249
rect 9480 208 9512 218
rect 9614 248 9627 249
rect 9707 205 9765 206
rect 9707 165 9716 205
rect 9756 165 9765 205
rect 9707 164 9765 165
rect 9582 148 9614 158
rect 9708 112 9764 164
rect 9708 80 9720 112
rect 9752 80 9764 112
rect 9958 262 9968 294
rect 10140 262 10150 294
rect 10188 262 10288 294
rect 10460 262 10470 294
rect 11298 280 11312 312
rect 11344 280 11358 312
rect 10011 249 10020 262
rect 10060 249 10069 262
rect 10011 248 10069 249
rect 10188 206 10240 262
rect 10188 174 10198 206
rect 10230 174 10240 206
rect 9858 44 9890 158
rect 11298 121 11358 280
rect 9958 86 9968 118
rect 10140 86 10150 118
rect 9958 44 10150 86
rect 10278 86 10288 118
rect 10460 86 10470 118
rect 10278 44 10470 86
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
rect 6212 417 6252 457
rect 8478 249 8482 289
rect 8482 249 8514 289
rect 8514 249 8518 289
rect 4316 200 4356 205
rect 4316 168 4320 200
rect 4320 168 4352 200
rect 4352 168 4356 200
rect 4316 165 4356 168
rect 6212 165 6252 205
rect 9212 501 9252 541
rect 9124 417 9128 457
rect 9128 417 9160 457
rect 9160 417 9164 457
rect 9020 333 9060 373
rect 8856 249 8896 289
rect 9388 333 9428 373
rect 9300 249 9304 289
rect 9304 249 9336 289
rect 9336 249 9340 289
rect 10594 446 10634 457
rect 10594 417 10634 446
rect 12000 333 12040 373
rect 9578 249 9582 289
rect 9582 249 9614 289
rect 9614 249 9618 289
rect 9716 165 9756 205
rect 10020 262 10060 289
rect 10020 249 10060 262
rect 11308 81 11348 121
<< metal2 >>
rect 2692 541 2732 542
rect 3259 541 3317 542
rect 9203 541 9261 542
rect 2683 501 3268 541
rect 3308 501 9212 541
rect 9252 501 9261 541
rect 2692 206 2732 501
rect 3259 500 3317 501
rect 9203 500 9261 501
rect 3975 457 4033 458
rect 6203 457 6261 458
rect 3975 417 3984 457
rect 4024 417 6212 457
rect 6252 417 6261 457
rect 3975 416 4033 417
rect 6203 416 6261 417
rect 9115 457 9173 458
rect 10585 457 10643 458
rect 9115 417 9124 457
rect 9164 417 10594 457
rect 10634 417 10643 457
rect 9115 416 9173 417
rect 10585 416 10643 417
rect 9011 373 9069 374
rect 9379 373 9437 374
rect 11991 373 12049 374
rect 9011 333 9020 373
rect 9060 333 9388 373
rect 9428 333 12000 373
rect 12040 333 12049 373
rect 9011 332 9069 333
rect 9379 332 9437 333
rect 11991 332 12049 333
rect 8469 289 8527 290
rect 8847 289 8905 290
rect 8469 249 8478 289
rect 8518 249 8856 289
rect 8896 249 8905 289
rect 8469 248 8527 249
rect 8847 248 8905 249
rect 9291 289 9349 290
rect 9569 289 9627 290
rect 9291 249 9300 289
rect 9340 249 9578 289
rect 9618 249 9627 289
rect 9291 248 9349 249
rect 9569 248 9627 249
rect 10011 289 10069 290
rect 10011 249 10020 289
rect 10060 249 10069 289
rect 10011 248 10069 249
rect 2683 205 2741 206
rect 2683 165 2692 205
rect 2732 165 2741 205
rect 2683 164 2741 165
rect 3259 205 3317 206
rect 3975 205 4033 206
rect 4307 205 4365 206
rect 3259 165 3268 205
rect 3308 165 3984 205
rect 4024 165 4316 205
rect 4356 165 4365 205
rect 3259 164 3317 165
rect 3975 164 4033 165
rect 4307 164 4365 165
rect 6203 205 6261 206
rect 9707 205 9765 206
rect 6203 165 6212 205
rect 6252 165 9716 205
rect 9756 165 9765 205
rect 6203 164 6261 165
rect 9707 164 9765 165
rect 10020 121 10060 248
rect 11299 121 11357 122
rect 10011 81 11308 121
rect 11348 81 11357 121
rect 10020 80 10060 81
rect 11299 80 11357 81
<< labels >>
flabel metal1 0 712 12192 800 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional abutment
flabel metal1 0 -44 12192 44 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional abutment
flabel metal1 5250 326 5310 390 0 FreeSans 160 0 0 0 IREF
port 1 nsew signal input
flabel metal1 8322 636 8344 668 0 FreeSans 160 0 0 0 VBN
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
