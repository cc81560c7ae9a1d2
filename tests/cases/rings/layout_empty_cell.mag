magic
tech sky130A
timestamp 1700000000
<< end >>
