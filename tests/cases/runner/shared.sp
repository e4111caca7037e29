* Runner test library: values both sections share.
.param rtop=1k
.param rextra=0
