magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string lesfa_rows 2
string lesfa_pockets M1 1 0.000 0.000 10.000 10.000 M1 2 30.000 0.000 40.000 10.000 M2 1 40.000 0.000 50.000 10.000 M2 2 60.000 0.000 70.000 10.000 M3 1 0.000 20.000 10.000 30.000 M4 1 20.000 20.000 30.000 30.000
<< end >>
