magic
tech ihp-sg13g2
timestamp 1797728297
<< checkpaint >>
rect -1024 -1022 1072 1417
<< nwell >>
rect -24 175 72 417
<< psubdiff >>
rect 0 8 48 15
rect 0 -8 16 8
rect 32 -8 48 8
rect 0 -15 48 -8
<< nsubdiff >>
rect 0 386 48 393
rect 0 370 16 386
rect 32 370 48 386
rect 0 363 48 370
<< psubdiffcont >>
rect 16 -8 32 8
<< nsubdiffcont >>
rect 16 370 32 386
<< metal1 >>
rect 0 386 48 400
rect 0 370 16 386
rect 32 370 48 386
rect 0 356 48 370
rect 0 8 48 22
rect 0 -8 16 8
rect 32 -8 48 8
rect 0 -22 48 -8
<< labels >>
flabel metal1 0 356 48 400 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional abutment
flabel metal1 0 -22 48 22 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 48 378
string generated_by mag/fothar_fill_1.tcl
string LEFclass CORE SPACER
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
