.. Made by python3 -m jolatch.datasheet on 2026-12-20. Do not edit by hand.

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.174 ns and a load of 0.0234 pF, the middle of the block grid, setup and hold at slews of 0.6408 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

=====================================================================================================================================  =======  =======
Figure                                                                                                                                 typ      slow
=====================================================================================================================================  =======  =======
Area (um2)                                                                                                                             1270.08  1270.08
Leakage, mean over states (nW)                                                                                                         12.767   60.748
WD[0] capacitance (fF)                                                                                                                 3.08     2.98
WD[1] capacitance (fF)                                                                                                                 3.10     3.00
WD[2] capacitance (fF)                                                                                                                 3.10     3.00
WD[3] capacitance (fF)                                                                                                                 3.10     3.00
WD[4] capacitance (fF)                                                                                                                 3.10     3.00
WD[5] capacitance (fF)                                                                                                                 3.10     3.00
WD[6] capacitance (fF)                                                                                                                 3.10     3.00
WD[7] capacitance (fF)                                                                                                                 3.08     2.98
WSEL[0] capacitance (fF)                                                                                                               3.19     3.08
WSEL[1] capacitance (fF)                                                                                                               3.21     3.10
WSEL[2] capacitance (fF)                                                                                                               3.08     2.97
WSEL[3] capacitance (fF)                                                                                                               3.20     3.09
WPH capacitance (fF)                                                                                                                   17.76    17.46
RA[0] capacitance (fF)                                                                                                                 25.09    24.47
RA[1] capacitance (fF)                                                                                                                 9.62     9.44
Q max_capacitance (pF)                                                                                                                 0.1080   0.0234
RA[0] to Q rising (ps)                                                                                                                 404.3    614.6
RA[0] to Q falling (ps)                                                                                                                429.2    653.0
RA[1] to Q rising (ps)                                                                                                                 401.2    606.8
RA[1] to Q falling (ps)                                                                                                                410.2    622.8
WD to Q rising when (WPH&WSEL[0]&!RA[1]&!RA[0])|(WPH&WSEL[1]&!RA[1]&RA[0])|(WPH&WSEL[2]&RA[1]&!RA[0])|(WPH&WSEL[3]&RA[1]&RA[0]) (ps)   522.2    806.5
WD to Q falling when (WPH&WSEL[0]&!RA[1]&!RA[0])|(WPH&WSEL[1]&!RA[1]&RA[0])|(WPH&WSEL[2]&RA[1]&!RA[0])|(WPH&WSEL[3]&RA[1]&RA[0]) (ps)  491.6    773.0
WPH rising to Q rising when (WSEL[0]&!RA[1]&!RA[0])|(WSEL[1]&!RA[1]&RA[0])|(WSEL[2]&RA[1]&!RA[0])|(WSEL[3]&RA[1]&RA[0]) (ps)           664.9    1030.8
WPH rising to Q falling when (WSEL[0]&!RA[1]&!RA[0])|(WSEL[1]&!RA[1]&RA[0])|(WSEL[2]&RA[1]&!RA[0])|(WSEL[3]&RA[1]&RA[0]) (ps)          644.9    1007.4
WSEL[0] rising to Q rising when WPH&!RA[1]&!RA[0] (ps)                                                                                 659.4    1028.9
WSEL[0] rising to Q falling when WPH&!RA[1]&!RA[0] (ps)                                                                                639.5    1004.2
WSEL[1] rising to Q rising when WPH&!RA[1]&RA[0] (ps)                                                                                  650.2    1013.9
WSEL[1] rising to Q falling when WPH&!RA[1]&RA[0] (ps)                                                                                 633.0    995.1
WSEL[2] rising to Q rising when WPH&RA[1]&!RA[0] (ps)                                                                                  657.4    1025.0
WSEL[2] rising to Q falling when WPH&RA[1]&!RA[0] (ps)                                                                                 638.0    1003.3
WSEL[3] rising to Q rising when WPH&RA[1]&RA[0] (ps)                                                                                   654.5    1020.5
WSEL[3] rising to Q falling when WPH&RA[1]&RA[0] (ps)                                                                                  635.9    999.8
Setup of WD to WPH falling (ps)                                                                                                        49.0     79.6
Hold of WD to WPH falling (ps)                                                                                                         36.8     24.5
Setup of WSEL[0] to WPH falling (ps)                                                                                                   453.2    612.5
Hold of WSEL[0] to WPH falling (ps)                                                                                                    -447.1   -606.4
Setup of WSEL[1] to WPH falling (ps)                                                                                                   453.2    612.5
Hold of WSEL[1] to WPH falling (ps)                                                                                                    -447.1   -606.4
Setup of WSEL[2] to WPH falling (ps)                                                                                                   465.5    630.9
Hold of WSEL[2] to WPH falling (ps)                                                                                                    -459.4   -624.8
Setup of WSEL[3] to WPH falling (ps)                                                                                                   459.4    612.5
Hold of WSEL[3] to WPH falling (ps)                                                                                                    -453.2   -606.4
Shortest WPH high pulse (ps)                                                                                                           230.6    371.3
=====================================================================================================================================  =======  =======
