magic
tech sky130A
timestamp 1700000000
<< locali >>
rect -210 2151 2168 2168
rect -210 -193 -1