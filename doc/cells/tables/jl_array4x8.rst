.. Made by python3 -m jolatch.datasheet on 2026-12-20. Do not edit by hand.

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.174 ns and a load of 0.0234 pF, the middle of the block grid, setup and hold at slews of 0.6408 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

=====================================================================================================================================  =======  =======
Figure                                                                                                                                 typ      slow
=====================================================================================================================================  =======  =======
Area (um2)                                                                                                                             1270.08  1270.08
Leakage, mean over states (nW)                                                                                                         12.794   60.862
WD[0] capacitance (fF)                                                                                                                 3.09     2.99
WD[1] capacitance (fF)                                                                                                                 3.10     3.01
WD[2] capacitance (fF)                                                                                                                 3.10     3.01
WD[3] capacitance (fF)                                                                                                                 3.10     3.01
WD[4] capacitance (fF)                                                                                                                 3.10     3.01
WD[5] capacitance (fF)                                                                                                                 3.10     3.01
WD[6] capacitance (fF)                                                                                                                 3.10     3.01
WD[7] capacitance (fF)                                                                                                                 3.09     2.99
WSEL[0] capacitance (fF)                                                                                                               3.19     3.08
WSEL[1] capacitance (fF)                                                                                                               3.22     3.11
WSEL[2] capacitance (fF)                                                                                                               3.09     2.98
WSEL[3] capacitance (fF)                                                                                                               3.21     3.10
WPH capacitance (fF)                                                                                                                   17.81    17.51
RA[0] capacitance (fF)                                                                                                                 25.08    24.44
RA[1] capacitance (fF)                                                                                                                 9.63     9.46
Q max_capacitance (pF)                                                                                                                 0.1080   0.0234
RA[0] to Q rising (ps)                                                                                                                 403.3    611.2
RA[0] to Q falling (ps)                                                                                                                426.0    648.8
RA[1] to Q rising (ps)                                                                                                                 430.4    652.8
RA[1] to Q falling (ps)                                                                                                                438.9    671.1
WD to Q rising when (WPH&WSEL[0]&!RA[1]&!RA[0])|(WPH&WSEL[1]&!RA[1]&RA[0])|(WPH&WSEL[2]&RA[1]&!RA[0])|(WPH&WSEL[3]&RA[1]&RA[0]) (ps)   522.7    807.3
WD to Q falling when (WPH&WSEL[0]&!RA[1]&!RA[0])|(WPH&WSEL[1]&!RA[1]&RA[0])|(WPH&WSEL[2]&RA[1]&!RA[0])|(WPH&WSEL[3]&RA[1]&RA[0]) (ps)  492.0    773.6
WPH rising to Q rising when (WSEL[0]&!RA[1]&!RA[0])|(WSEL[1]&!RA[1]&RA[0])|(WSEL[2]&RA[1]&!RA[0])|(WSEL[3]&RA[1]&RA[0]) (ps)           665.4    1031.9
WPH rising to Q falling when (WSEL[0]&!RA[1]&!RA[0])|(WSEL[1]&!RA[1]&RA[0])|(WSEL[2]&RA[1]&!RA[0])|(WSEL[3]&RA[1]&RA[0]) (ps)          645.4    1008.2
WSEL[0] rising to Q rising when WPH&!RA[1]&!RA[0] (ps)                                                                                 660.0    1029.8
WSEL[0] rising to Q falling when WPH&!RA[1]&!RA[0] (ps)                                                                                640.0    1006.2
WSEL[1] rising to Q rising when WPH&!RA[1]&RA[0] (ps)                                                                                  650.9    1014.9
WSEL[1] rising to Q falling when WPH&!RA[1]&RA[0] (ps)                                                                                 633.6    995.6
WSEL[2] rising to Q rising when WPH&RA[1]&!RA[0] (ps)                                                                                  657.8    1025.9
WSEL[2] rising to Q falling when WPH&RA[1]&!RA[0] (ps)                                                                                 638.4    1003.9
WSEL[3] rising to Q rising when WPH&RA[1]&RA[0] (ps)                                                                                   655.1    1021.6
WSEL[3] rising to Q falling when WPH&RA[1]&RA[0] (ps)                                                                                  636.3    1000.6
Setup of WD to WPH falling (ps)                                                                                                        49.0     79.6
Hold of WD to WPH falling (ps)                                                                                                         36.8     24.5
Setup of WSEL[0] to WPH falling (ps)                                                                                                   453.2    612.5
Hold of WSEL[0] to WPH falling (ps)                                                                                                    -447.1   -606.4
Setup of WSEL[1] to WPH falling (ps)                                                                                                   453.2    612.5
Hold of WSEL[1] to WPH falling (ps)                                                                                                    -447.1   -606.4
Setup of WSEL[2] to WPH falling (ps)                                                                                                   465.5    630.9
Hold of WSEL[2] to WPH falling (ps)                                                                                                    -459.4   -624.8
Setup of WSEL[3] to WPH falling (ps)                                                                                                   459.4    618.6
Hold of WSEL[3] to WPH falling (ps)                                                                                                    -453.2   -612.5
Shortest WPH high pulse (ps)                                                                                                           232.7    371.3
=====================================================================================================================================  =======  =======
