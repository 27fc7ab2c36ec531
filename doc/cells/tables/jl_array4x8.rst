.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.174 ns and a load of 0.0234 pF, the middle of the block grid, setup and hold at slews of 0.174 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

=====================================================================================================================================  =======  =======
Figure                                                                                                                                 typ      slow
=====================================================================================================================================  =======  =======
Area (um2)                                                                                                                             1759.97  1759.97
Leakage, mean over states (nW)                                                                                                         14.003   69.345
WD[0] capacitance (fF)                                                                                                                 3.10     3.00
WD[1] capacitance (fF)                                                                                                                 3.11     3.01
WD[2] capacitance (fF)                                                                                                                 3.11     3.01
WD[3] capacitance (fF)                                                                                                                 3.11     3.01
WD[4] capacitance (fF)                                                                                                                 3.11     3.01
WD[5] capacitance (fF)                                                                                                                 3.11     3.01
WD[6] capacitance (fF)                                                                                                                 3.11     3.01
WD[7] capacitance (fF)                                                                                                                 3.09     2.99
WSEL[0] capacitance (fF)                                                                                                               3.19     3.08
WSEL[1] capacitance (fF)                                                                                                               3.26     3.15
WSEL[2] capacitance (fF)                                                                                                               3.23     3.12
WSEL[3] capacitance (fF)                                                                                                               3.24     3.13
WPH capacitance (fF)                                                                                                                   22.67    22.36
RA[0] capacitance (fF)                                                                                                                 25.08    24.44
RA[1] capacitance (fF)                                                                                                                 15.13    14.80
Q max_capacitance (pF)                                                                                                                 0.1080   0.0234
RA[0] to Q rising (ps)                                                                                                                 406.4    616.7
RA[0] to Q falling (ps)                                                                                                                435.8    663.5
RA[1] to Q rising (ps)                                                                                                                 358.2    531.7
RA[1] to Q falling (ps)                                                                                                                369.2    550.2
WD to Q rising when (WPH&WSEL[0]&!RA[1]&!RA[0])|(WPH&WSEL[1]&!RA[1]&RA[0])|(WPH&WSEL[2]&RA[1]&!RA[0])|(WPH&WSEL[3]&RA[1]&RA[0]) (ps)   522.9    807.0
WD to Q falling when (WPH&WSEL[0]&!RA[1]&!RA[0])|(WPH&WSEL[1]&!RA[1]&RA[0])|(WPH&WSEL[2]&RA[1]&!RA[0])|(WPH&WSEL[3]&RA[1]&RA[0]) (ps)  490.7    771.1
WPH rising to Q rising when (WSEL[0]&!RA[1]&!RA[0])|(WSEL[1]&!RA[1]&RA[0])|(WSEL[2]&RA[1]&!RA[0])|(WSEL[3]&RA[1]&RA[0]) (ps)           675.0    1047.3
WPH rising to Q falling when (WSEL[0]&!RA[1]&!RA[0])|(WSEL[1]&!RA[1]&RA[0])|(WSEL[2]&RA[1]&!RA[0])|(WSEL[3]&RA[1]&RA[0]) (ps)          660.5    1033.5
WSEL[0] rising to Q rising when WPH&!RA[1]&!RA[0] (ps)                                                                                 669.5    1044.1
WSEL[0] rising to Q falling when WPH&!RA[1]&!RA[0] (ps)                                                                                655.6    1031.0
WSEL[1] rising to Q rising when WPH&!RA[1]&RA[0] (ps)                                                                                  663.9    1035.2
WSEL[1] rising to Q falling when WPH&!RA[1]&RA[0] (ps)                                                                                 650.4    1022.8
WSEL[2] rising to Q rising when WPH&RA[1]&!RA[0] (ps)                                                                                  666.8    1039.5
WSEL[2] rising to Q falling when WPH&RA[1]&!RA[0] (ps)                                                                                 652.3    1025.7
WSEL[3] rising to Q rising when WPH&RA[1]&RA[0] (ps)                                                                                   660.2    1028.3
WSEL[3] rising to Q falling when WPH&RA[1]&RA[0] (ps)                                                                                  644.0    1011.6
Setup of WD to WPH falling (ps)                                                                                                        67.9     108.0
Hold of WD to WPH falling (ps)                                                                                                         61.7     71.0
Setup of WSEL[0] to WPH falling (ps)                                                                                                   274.6    391.9
Hold of WSEL[0] to WPH falling (ps)                                                                                                    -142.8   -200.4
Setup of WSEL[0] to WPH rising (ps)                                                                                                    -268.5   -382.7
Setup of WSEL[1] to WPH falling (ps)                                                                                                   274.6    388.8
Hold of WSEL[1] to WPH falling (ps)                                                                                                    -142.8   -194.4
Setup of WSEL[1] to WPH rising (ps)                                                                                                    -268.5   -385.7
Setup of WSEL[2] to WPH falling (ps)                                                                                                   274.6    388.8
Hold of WSEL[2] to WPH falling (ps)                                                                                                    -142.8   -197.1
Setup of WSEL[2] to WPH rising (ps)                                                                                                    -271.6   -385.7
Setup of WSEL[3] to WPH falling (ps)                                                                                                   274.6    395.0
Hold of WSEL[3] to WPH falling (ps)                                                                                                    -145.9   -202.1
Setup of WSEL[3] to WPH rising (ps)                                                                                                    -259.2   -364.1
Shortest WPH high pulse (ps)                                                                                                           342.8    550.7
=====================================================================================================================================  =======  =======
