* demux12: the 1:12 demultiplexer, twelve transmission gates from one buffer output to twelve columns.
* Ports: BUFOUT COL1..COL12 S1..S12 SB1..SB12 VDDA VSS.
* Assumes: S/SB are 5 V select pairs from level shifters, at most one pair on (break before make by the sequencer).
.subckt demux12 BUFOUT COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12
+ S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 VDDA VSS
* one gate a column, buffer side A, column side B
Xtg1  BUFOUT COL1  S1  SB1  VDDA VSS tgate
Xtg2  BUFOUT COL2  S2  SB2  VDDA VSS tgate
Xtg3  BUFOUT COL3  S3  SB3  VDDA VSS tgate
Xtg4  BUFOUT COL4  S4  SB4  VDDA VSS tgate
Xtg5  BUFOUT COL5  S5  SB5  VDDA VSS tgate
Xtg6  BUFOUT COL6  S6  SB6  VDDA VSS tgate
Xtg7  BUFOUT COL7  S7  SB7  VDDA VSS tgate
Xtg8  BUFOUT COL8  S8  SB8  VDDA VSS tgate
Xtg9  BUFOUT COL9  S9  SB9  VDDA VSS tgate
Xtg10 BUFOUT COL10 S10 SB10 VDDA VSS tgate
Xtg11 BUFOUT COL11 S11 SB11 VDDA VSS tgate
Xtg12 BUFOUT COL12 S12 SB12 VDDA VSS tgate
.ends demux12
