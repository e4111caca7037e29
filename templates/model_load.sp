* USCAL model load (templates/model_load.sp): the kit's model entry and
* section with one resistor, for make bench's floor: what starting
* ngspice and loading the models costs a process.
.lib "{{MODEL_LIB}}" {{MODEL_SECTION}}
R1 a 0 1k
V1 a 0 1
.control
set num_threads=1
op
echo "@@done"
.endc
.end
