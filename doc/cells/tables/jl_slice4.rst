.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.174 ns and a load of 0.0234 pF, the middle of the block grid, setup and hold at slews of 0.6408 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

=================================================================================================================  ======  ======
Figure                                                                                                             typ     slow
=================================================================================================================  ======  ======
Area (um2)                                                                                                         107.05  107.05
Leakage, mean over states (nW)                                                                                     1.272   6.156
WD capacitance (fF)                                                                                                3.08    2.98
WCK[0] capacitance (fF)                                                                                            1.76    1.74
WCK[1] capacitance (fF)                                                                                            1.87    1.84
WCK[2] capacitance (fF)                                                                                            1.87    1.84
WCK[3] capacitance (fF)                                                                                            1.89    1.87
RS[0] capacitance (fF)                                                                                             6.36    6.26
RS[1] capacitance (fF)                                                                                             3.10    3.05
WCKN[0] capacitance (fF)                                                                                           2.14    2.11
WCKN[1] capacitance (fF)                                                                                           2.11    2.08
WCKN[2] capacitance (fF)                                                                                           2.17    2.14
WCKN[3] capacitance (fF)                                                                                           2.23    2.21
RSN[0] capacitance (fF)                                                                                            5.98    5.87
RSN[1] capacitance (fF)                                                                                            2.89    2.84
Q max_capacitance (pF)                                                                                             0.1080  0.0234
RS[0] to Q rising (ps)                                                                                             262.2   388.8
RS[0] to Q falling (ps)                                                                                            291.3   433.1
RS[1] to Q rising (ps)                                                                                             204.1   295.7
RS[1] to Q falling (ps)                                                                                            215.8   313.6
WD to Q rising when (WCK[0]&!RS[1]&!RS[0])|(WCK[1]&!RS[1]&RS[0])|(WCK[2]&RS[1]&!RS[0])|(WCK[3]&RS[1]&RS[0]) (ps)   514.3   793.0
WD to Q falling when (WCK[0]&!RS[1]&!RS[0])|(WCK[1]&!RS[1]&RS[0])|(WCK[2]&RS[1]&!RS[0])|(WCK[3]&RS[1]&RS[0]) (ps)  483.3   758.7
WCK[0] rising to Q rising when !RS[1]&!RS[0] (ps)                                                                  423.0   622.3
WCK[0] rising to Q falling when !RS[1]&!RS[0] (ps)                                                                 398.1   608.4
WCK[1] rising to Q rising when !RS[1]&RS[0] (ps)                                                                   413.0   606.4
WCK[1] rising to Q falling when !RS[1]&RS[0] (ps)                                                                  388.7   593.3
WCK[2] rising to Q rising when RS[1]&!RS[0] (ps)                                                                   410.6   601.9
WCK[2] rising to Q falling when RS[1]&!RS[0] (ps)                                                                  384.7   586.5
WCK[3] rising to Q rising when RS[1]&RS[0] (ps)                                                                    407.9   597.8
WCK[3] rising to Q falling when RS[1]&RS[0] (ps)                                                                   383.4   584.4
Setup of WD to WCK[0] falling (ps)                                                                                 661.5   820.8
Hold of WD to WCK[0] falling (ps)                                                                                  -483.9  -667.6
Setup of WD to WCK[1] falling (ps)                                                                                 649.2   802.4
Hold of WD to WCK[1] falling (ps)                                                                                  -477.8  -655.4
Setup of WD to WCK[2] falling (ps)                                                                                 649.2   808.5
Hold of WD to WCK[2] falling (ps)                                                                                  -477.8  -661.5
Setup of WD to WCK[3] falling (ps)                                                                                 649.2   802.4
Hold of WD to WCK[3] falling (ps)                                                                                  -477.8  -655.4
Shortest WCK[0] high pulse (ps)                                                                                    127.2   174.8
Shortest WCK[1] high pulse (ps)                                                                                    121.0   166.5
Shortest WCK[2] high pulse (ps)                                                                                    123.1   168.6
Shortest WCK[3] high pulse (ps)                                                                                    121.0   166.5
=================================================================================================================  ======  ======
