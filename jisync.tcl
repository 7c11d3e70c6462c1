# jisync: a SKY130 synchroniser library on a 12-track row, for Magic or tclsh
namespace eval jisync {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {files rules corners cell register netlist paint lef verilog liberty datasheet views ring latency measure tau template block} {
    source [file join $::jisync::root tcl $part.tcl]
}
foreach part [lsort [glob -nocomplain [file join $::jisync::root tcl cells *.tcl]]] {
    source $part
}
unset -nocomplain part

package provide jisync 0.1
