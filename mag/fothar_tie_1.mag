magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797786660
<< checkpaint >>
rect -2048 -2044 2432 2834
<< nwell >>
rect -48 350 432 834
<< nmos >>
rect 128 96 154 216
rect 230 96 256 216
<< pmos >>
rect 128 480 154 660
rect 230 480 256 660
<< ndiff >>
rect 60 202 128 216
rect 60 110 74 202
rect 106 110 128 202
rect 60 96 128 110
rect 154 202 230 216
rect 154 110 176 202
rect 208 110 230 202
rect 154 96 230 110
rect 256 202 324 216
rect 256 110 278 202
rect 310 110 324 202
rect 256 96 324 110
<< pdiff >>
rect 26 660 60 684
rect 324 660 358 684
rect 26 646 128 660
rect 26 494 74 646
rect 106 494 128 646
rect 26 480 128 494
rect 154 646 230 660
rect 154 494 176 646
rect 208 494 230 646
rect 154 480 230 494
rect 256 646 358 660
rect 256 494 278 646
rect 310 494 358 646
rect 256 480 358 494
rect 26 456 60 480
rect 324 456 358 480
<< ndiffc >>
rect 74 110 106 202
rect 176 110 208 202
rect 278 110 310 202
<< pdiffc >>
rect 74 494 106 646
rect 176 494 208 646
rect 278 494 310 646
<< psubdiff >>
rect 0 16 384 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 384 16
rect 0 -30 384 -16
<< nsubdiff >>
rect 0 772 384 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 384 772
rect 0 726 384 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
<< poly >>
rect 128 660 154 696
rect 230 660 256 696
rect 128 310 154 480
rect 230 446 256 480
rect 213 432 273 446
rect 213 400 227 432
rect 259 400 273 432
rect 213 386 273 400
rect 111 296 171 310
rect 111 264 125 296
rect 157 264 171 296
rect 111 250 171 264
rect 128 216 154 250
rect 230 216 256 386
rect 128 60 154 96
rect 230 60 256 96
<< polycont >>
rect 227 400 259 432
rect 125 264 157 296
<< metal1 >>
rect 0 772 384 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 384 772
rect 0 712 384 740
rect 61 646 119 656
rect 61 494 74 646
rect 106 494 119 646
rect 61 348 119 494
rect 176 646 208 712
rect 176 484 208 494
rect 278 646 310 656
rect 278 447 310 494
rect 213 432 310 447
rect 213 400 227 432
rect 259 400 310 432
rect 213 385 310 400
rect 74 296 171 311
rect 74 264 125 296
rect 157 264 171 296
rect 74 249 171 264
rect 74 202 106 249
rect 74 100 106 110
rect 176 202 208 212
rect 176 44 208 110
rect 265 202 323 348
rect 265 110 278 202
rect 310 110 323 202
rect 265 100 323 110
rect 0 16 384 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 384 16
rect 0 -44 384 -16
<< labels >>
flabel metal1 0 712 384 800 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional abutment
flabel metal1 0 -44 384 44 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional abutment
flabel metal1 61 348 119 656 0 FreeSans 160 0 0 0 HI
port 1 nsew signal output
flabel metal1 265 100 323 348 0 FreeSans 160 0 0 0 LO
port 2 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 756
string generated_by mag/fothar_tie_1.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
