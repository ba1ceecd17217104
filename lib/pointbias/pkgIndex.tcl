# pointbias package index

package ifneeded pointbias::density 0.1 [list source [file join $dir density.tcl]]
