* Runner test library (tests/runner.test): two sections, each a load
* resistor and its value, loaded the ways the kits' libraries do.

.lib typ
.lib params.lib typ
.include "typ/load.sp"
.endl typ

.lib slow
.lib "params.lib" slow
.include 'slow/load.sp'
.endl slow
