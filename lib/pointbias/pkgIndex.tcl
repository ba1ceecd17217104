# pointbias package index

package ifneeded pointbias::density 0.1 [list source [file join $dir density.tcl]]
package ifneeded pointbias::spice 0.1 [list source [file join $dir spice.tcl]]
package ifneeded pointbias::card 0.1 [list source [file join $dir card.tcl]]
package ifneeded pointbias::gp 0.1 [list source [file join $dir gp.tcl]]
package ifneeded pointbias::taylor 0.1 [list source [file join $dir taylor.tcl]]
package ifneeded pointbias::twotone 0.1 [list source [file join $dir twotone.tcl]]
package ifneeded pointbias::dft 0.1 [list source [file join $dir dft.tcl]]
package ifneeded pointbias::null 0.1 [list source [file join $dir null.tcl]]
package ifneeded pointbias::bench 0.1 [list source [file join $dir bench.tcl]]
package ifneeded pointbias::command 0.1 [list source [file join $dir command.tcl]]
package ifneeded pointbias::sensitivity 0.1 [list source [file join $dir sensitivity.tcl]]
package ifneeded pointbias::emitter 0.1 [list source [file join $dir emitter.tcl]]
