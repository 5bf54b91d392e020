magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string lesfa_rows 2
<< end >>
