v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 780 -60 780 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=BL dir=inout}
L 4 -80 0 -60 0 {}
T {BL} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=BLB dir=inout}
L 4 -80 20 -60 20 {}
T {BLB} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=WL dir=in}
L 4 -80 40 -60 40 {}
T {WL} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=PRE dir=in}
L 4 -80 60 -60 60 {}
T {PRE} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=C0 dir=in}
L 4 -80 80 -60 80 {}
T {C0} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=C1 dir=in}
L 4 -80 100 -60 100 {}
T {C1} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=C2 dir=in}
L 4 -80 120 -60 120 {}
T {C2} -55 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=C3 dir=in}
L 4 -80 140 -60 140 {}
T {C3} -55 134 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=C4 dir=in}
L 4 -80 160 -60 160 {}
T {C4} -55 154 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=C5 dir=in}
L 4 -80 180 -60 180 {}
T {C5} -55 174 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=C6 dir=in}
L 4 -80 200 -60 200 {}
T {C6} -55 194 0 0 0.15 0.15 {}
B 5 -62.5 217.5 -57.5 222.5 {name=C7 dir=in}
L 4 -80 220 -60 220 {}
T {C7} -55 214 0 0 0.15 0.15 {}
B 5 -62.5 237.5 -57.5 242.5 {name=C8 dir=in}
L 4 -80 240 -60 240 {}
T {C8} -55 234 0 0 0.15 0.15 {}
B 5 -62.5 257.5 -57.5 262.5 {name=C9 dir=in}
L 4 -80 260 -60 260 {}
T {C9} -55 254 0 0 0.15 0.15 {}
B 5 -62.5 277.5 -57.5 282.5 {name=C10 dir=in}
L 4 -80 280 -60 280 {}
T {C10} -55 274 0 0 0.15 0.15 {}
B 5 -62.5 297.5 -57.5 302.5 {name=C11 dir=in}
L 4 -80 300 -60 300 {}
T {C11} -55 294 0 0 0.15 0.15 {}
B 5 -62.5 317.5 -57.5 322.5 {name=C12 dir=in}
L 4 -80 320 -60 320 {}
T {C12} -55 314 0 0 0.15 0.15 {}
B 5 -62.5 337.5 -57.5 342.5 {name=C13 dir=in}
L 4 -80 340 -60 340 {}
T {C13} -55 334 0 0 0.15 0.15 {}
B 5 -62.5 357.5 -57.5 362.5 {name=C14 dir=in}
L 4 -80 360 -60 360 {}
T {C14} -55 354 0 0 0.15 0.15 {}
B 5 -62.5 377.5 -57.5 382.5 {name=C15 dir=in}
L 4 -80 380 -60 380 {}
T {C15} -55 374 0 0 0.15 0.15 {}
B 5 -62.5 397.5 -57.5 402.5 {name=CB0 dir=in}
L 4 -80 400 -60 400 {}
T {CB0} -55 394 0 0 0.15 0.15 {}
B 5 -62.5 417.5 -57.5 422.5 {name=CB1 dir=in}
L 4 -80 420 -60 420 {}
T {CB1} -55 414 0 0 0.15 0.15 {}
B 5 -62.5 437.5 -57.5 442.5 {name=CB2 dir=in}
L 4 -80 440 -60 440 {}
T {CB2} -55 434 0 0 0.15 0.15 {}
B 5 -62.5 457.5 -57.5 462.5 {name=CB3 dir=in}
L 4 -80 460 -60 460 {}
T {CB3} -55 454 0 0 0.15 0.15 {}
B 5 -62.5 477.5 -57.5 482.5 {name=CB4 dir=in}
L 4 -80 480 -60 480 {}
T {CB4} -55 474 0 0 0.15 0.15 {}
B 5 -62.5 497.5 -57.5 502.5 {name=CB5 dir=in}
L 4 -80 500 -60 500 {}
T {CB5} -55 494 0 0 0.15 0.15 {}
B 5 -62.5 517.5 -57.5 522.5 {name=CB6 dir=in}
L 4 -80 520 -60 520 {}
T {CB6} -55 514 0 0 0.15 0.15 {}
B 5 -62.5 537.5 -57.5 542.5 {name=CB7 dir=in}
L 4 -80 540 -60 540 {}
T {CB7} -55 534 0 0 0.15 0.15 {}
B 5 -62.5 557.5 -57.5 562.5 {name=CB8 dir=in}
L 4 -80 560 -60 560 {}
T {CB8} -55 554 0 0 0.15 0.15 {}
B 5 -62.5 577.5 -57.5 582.5 {name=CB9 dir=in}
L 4 -80 580 -60 580 {}
T {CB9} -55 574 0 0 0.15 0.15 {}
B 5 -62.5 597.5 -57.5 602.5 {name=CB10 dir=in}
L 4 -80 600 -60 600 {}
T {CB10} -55 594 0 0 0.15 0.15 {}
B 5 -62.5 617.5 -57.5 622.5 {name=CB11 dir=in}
L 4 -80 620 -60 620 {}
T {CB11} -55 614 0 0 0.15 0.15 {}
B 5 -62.5 637.5 -57.5 642.5 {name=CB12 dir=in}
L 4 -80 640 -60 640 {}
T {CB12} -55 634 0 0 0.15 0.15 {}
B 5 -62.5 657.5 -57.5 662.5 {name=CB13 dir=in}
L 4 -80 660 -60 660 {}
T {CB13} -55 654 0 0 0.15 0.15 {}
B 5 -62.5 677.5 -57.5 682.5 {name=CB14 dir=in}
L 4 -80 680 -60 680 {}
T {CB14} -55 674 0 0 0.15 0.15 {}
B 5 -62.5 697.5 -57.5 702.5 {name=CB15 dir=in}
L 4 -80 700 -60 700 {}
T {CB15} -55 694 0 0 0.15 0.15 {}
B 5 -62.5 717.5 -57.5 722.5 {name=VDD dir=inout}
L 4 -80 720 -60 720 {}
T {VDD} -55 714 0 0 0.15 0.15 {}
B 5 -62.5 737.5 -57.5 742.5 {name=VSS dir=inout}
L 4 -80 740 -60 740 {}
T {VSS} -55 734 0 0 0.15 0.15 {}
T {@symname} -50 785 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
T {reconfigurable PUF cell} -50 805 0 0 0.12 0.12 {}
