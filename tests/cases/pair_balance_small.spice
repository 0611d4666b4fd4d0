* wire capacitance of a slice with known pair totals, written for the pair balance test
.subckt slice INP INN XP XM IP IM PP PN PW VDD VSS
C0 XP VSS 2f
C1 XM VSS 1.5f
C2 PW XP 0.2f
C3 PW XM 0.1f
C4 IP VSS 1f
C5 IM VSS 1f
C6 PP VSS 3f
C7 PN VSS 3.25f
C8 INP VSS 500a
C9 INN VSS 0.5f
C10 XP XM 0.3f
.ends slice
