# pkgIndex.tcl -- index for the uscal package.
package ifneeded uscal 0.1 [list source [file join $dir uscal.tcl]]
