* corner {{CORNER}}: its temperature and supply for the points below
* (the input sources' levels and the thresholds are in each point's own
* lines)
option temp={{TEMP}}
alter vvdd dc={{VDD}}
