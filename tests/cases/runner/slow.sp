* Runner test deck {{TAG}}: a slow one (a million transient steps of an
* RC with a sine source), for the order in which processes finish.
.lib "{{MODEL_LIB}}" {{SECTION}}
V1 in 0 SIN(0 1 1e6)
R1 in out {rtop}
C1 out 0 1p
.control
set num_threads=1
tran 1p 1u 0 1p
echo "@@done"
.endc
.end
