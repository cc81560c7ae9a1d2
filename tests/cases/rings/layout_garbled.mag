magic
tech sky130A
timestamp 1700000000
<< locali >>
rect -210 2151 2168 2168
r#c% -210 -1## 2151 -193
~~ 0x1f 0x8b 0x08 ~~
<< end >>
