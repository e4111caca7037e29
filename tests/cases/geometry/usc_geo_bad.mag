magic
tech sky130A
magscale 1 2
timestamp 0
<< scnmos >>
rect 0 100 130 130
rect 0 130 30 160
rect 300 0 330 130
rect 600 0 630 130
<< ndiff >>
rect 0 48 130 100
rect 30 130 130 180
rect 0 160 30 180
rect 248 0 300 130
rect 300 -40 330 0
rect 630 0 682 130
<< end >>
