magic
tech sky130A
magscale 1 2
timestamp 0
<< scnmos >>
rect 0 100 130 130
rect 0 200 60 230
<< ndiff >>
rect 0 48 130 100
rect 0 130 130 160
rect 0 160 60 200
rect 0 230 60 282
<< end >>
