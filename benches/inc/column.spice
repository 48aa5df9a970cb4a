* panel_column: one panel column as the specification gives it, five sections of 3 kOhm then 4 pF to VSS
* (15 kOhm, 20 pF in all). Ideal R and C: the panel's glass, not the IP. Ports: COL VSS.
* Benches precharge a column with .ic on COL and n1..n5.
.subckt panel_column COL VSS
R1 COL n1 3k
C1 n1 VSS 4p
R2 n1 n2 3k
C2 n2 VSS 4p
R3 n2 n3 3k
C3 n3 VSS 4p
R4 n3 n4 3k
C4 n4 VSS 4p
R5 n4 n5 3k
C5 n5 VSS 4p
.ends panel_column
