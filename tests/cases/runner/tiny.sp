* Runner test deck {{TAG}}: a divider whose lower resistor comes from
* the test library (tests/cases/runner/models.lib).
.lib "{{MODEL_LIB}}" {{SECTION}}
V1 in 0 {{VIN}}
R1 in out {rtop}
X1 out 0 dload
.control
set num_threads=1
op
print v(out)
echo "@@done"
.endc
.end
