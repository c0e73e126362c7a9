#!/usr/bin/env tclsh
# Gate netlist to SPICE subcircuit, with pins mapped by name to the kit's cell netlists
# Usage: tclsh scripts/write_spice.tcl ?-module NAME? ?-ports "A B ..."? NETLIST.v OUTPUT.spice

proc fail {message} {
  puts stderr "write_spice: $message"
  exit 1
}

# Yosys does not keep the port order of the source, so the caller can give it.
set usage {usage: tclsh scripts/write_spice.tcl ?-module NAME? ?-ports "A B ..."? NETLIST.v OUTPUT.spice}
set wanted_module ""
set wanted_ports {}
while {[string match -* [lindex $argv 0]]} {
  set argv [lassign $argv option value]
  switch -- $option {
    -module {set wanted_module $value}
    -ports {set wanted_ports $value}
    default {fail $usage}
  }
}
if {[llength $argv] != 2} {
  fail $usage
}
lassign $argv netlist_path spice_path

set supply_high VCORE
set supply_low VSS

# Pins that a cell drives. Any other pin left open is an error.
set output_pins {X Y Q Q_N Z GCLK L_HI L_LO}

# kit pin order
if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set kit_spice $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
if {![file readable $kit_spice]} {
  fail "kit cell netlist missing: $kit_spice (is PDK_ROOT set?)"
}
if {![file readable $netlist_path]} {
  fail "gate netlist missing: $netlist_path"
}

set handle [open $kit_spice r]
set kit_text [string map {"\n+" " "} [read $handle]]
close $handle

set kit_pins [dict create]
foreach line [split $kit_text "\n"] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    dict set kit_pins $cell [regexp -all -inline {\S+} $pins]
  }
}
if {[dict size $kit_pins] == 0} {
  fail "no .subckt lines found in $kit_spice"
}

# tokens: {id NAME} for identifiers (escaped ones unescaped), {const TEXT}, {punct CHAR}
proc tokenize {text} {
  regsub -all {/\*.*?\*/} $text " " text
  regsub -all {//[^\n]*} $text " " text
  set tokens {}
  set position 0
  set length [string length $text]
  while {$position < $length} {
    set char [string index $text $position]
    if {[string is space $char]} {
      incr position
    } elseif {$char eq "\\"} {
      regexp -start [expr {$position + 1}] -indices {\S+} $text range
      lappend tokens [list id [string range $text {*}$range]]
      set position [expr {[lindex $range 1] + 1}]
    } elseif {[regexp -start $position -indices {\A[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $text range] ||
              [regexp -start $position -indices {\A[0-9]+} $text range]} {
      lappend tokens [list const [string range $text {*}$range]]
      set position [expr {[lindex $range 1] + 1}]
    } elseif {[regexp -start $position -indices {\A[A-Za-z_][A-Za-z0-9_$]*} $text range]} {
      lappend tokens [list id [string range $text {*}$range]]
      set position [expr {[lindex $range 1] + 1}]
    } else {
      lappend tokens [list punct $char]
      incr position
    }
  }
  return $tokens
}

set handle [open $netlist_path r]
set tokens [tokenize [read $handle]]
close $handle
set cursor 0

proc peek {} {
  global tokens cursor
  return [lindex $tokens $cursor]
}

proc next_token {} {
  global tokens cursor
  if {$cursor >= [llength $tokens]} {
    fail "unexpected end of netlist"
  }
  set token [lindex $tokens $cursor]
  incr cursor
  return $token
}

proc is_punct {token char} {
  return [expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $char}]
}

proc expect {type {value ""}} {
  set token [next_token]
  if {[lindex $token 0] ne $type || ($value ne "" && [lindex $token 1] ne $value)} {
    fail "expected $type $value, found [lindex $token 1]"
  }
  return [lindex $token 1]
}

# A net is a name, a bit of a vector, a constant or nothing.
proc net_reference {} {
  set token [peek]
  switch -- [lindex $token 0] {
    const {
      next_token
      return [list const [lindex $token 1]]
    }
    id {
      next_token
      set name [lindex $token 1]
      if {[is_punct [peek] "\["]} {
        next_token
        set index [expect const]
        if {[is_punct [peek] ":"]} {
          fail "part select on $name is not a single bit"
        }
        expect punct "\]"
        set name "$name\[$index\]"
      }
      return [list net $name]
    }
    punct {
      if {[lindex $token 1] eq "\{"} {
        fail "concatenations are not supported in a gate netlist"
      }
      return {none {}}
    }
  }
}

proc bit_names {name msb lsb} {
  set names {}
  set step [expr {$msb >= $lsb ? -1 : 1}]
  for {set bit $msb} {1} {incr bit $step} {
    lappend names "$name\[$bit\]"
    if {$bit == $lsb} {
      break
    }
  }
  return $names
}

# module
set module ""
while {$cursor < [llength $tokens]} {
  set token [next_token]
  if {[lindex $token 0] eq "id" && [lindex $token 1] eq "module"} {
    set name [expect id]
    if {$wanted_module eq "" || $wanted_module eq $name} {
      set module $name
      break
    }
  }
}
if {$module eq ""} {
  fail "module [expr {$wanted_module eq "" ? "" : "$wanted_module "}]not found in $netlist_path"
}

set header_ports {}
if {[is_punct [peek] "("]} {
  next_token
  while {![is_punct [peek] ")"]} {
    set token [next_token]
    if {[lindex $token 0] eq "id"} {
      lappend header_ports [lindex $token 1]
    }
  }
  next_token
}
expect punct ";"

set port_bits [dict create]
set instances {}
set aliases {}

while {1} {
  set keyword [expect id]
  switch -- $keyword {
    endmodule {
      break
    }
    input - output - inout - wire {
      set range {}
      if {[is_punct [peek] "\["]} {
        next_token
        set msb [expect const]
        expect punct ":"
        set lsb [expect const]
        expect punct "\]"
        set range [list $msb $lsb]
      }
      while {1} {
        set name [expect id]
        if {$keyword ne "wire"} {
          if {$range eq ""} {
            dict set port_bits $name [list $name]
          } else {
            dict set port_bits $name [bit_names $name {*}$range]
          }
        }
        set token [next_token]
        if {[is_punct $token ";"]} {
          break
        } elseif {![is_punct $token ","]} {
          fail "unexpected [lindex $token 1] in the declaration of $name"
        }
      }
    }
    assign {
      set target [net_reference]
      expect punct "="
      set source [net_reference]
      expect punct ";"
      if {[lindex $target 0] ne "net" || [lindex $source 0] ne "net"} {
        fail "assign with a constant or a concatenation: map constants to tie cells first"
      }
      lappend aliases [list [lindex $target 1] [lindex $source 1]]
    }
    reg - always - initial {
      fail "$keyword in $module: this is not a gate netlist"
    }
    default {
      set cell $keyword
      if {[is_punct [peek] "#"]} {
        fail "parameters on instance of $cell are not supported"
      }
      set instance [expect id]
      expect punct "("
      set pins [dict create]
      while {![is_punct [peek] ")"]} {
        expect punct "."
        set pin [expect id]
        expect punct "("
        set reference [net_reference]
        expect punct ")"
        switch -- [lindex $reference 0] {
          const {
            fail "constant on $instance.$pin: map constants to tie cells first"
          }
          net {
            dict set pins $pin [lindex $reference 1]
          }
        }
        if {[is_punct [peek] ","]} {
          next_token
        }
      }
      expect punct ")"
      expect punct ";"
      lappend instances [list $instance $cell $pins]
    }
  }
}

# Nets joined by assign become one, named after a port where there is one.
if {$wanted_ports ne ""} {
  if {[lsort $wanted_ports] ne [lsort $header_ports]} {
    fail "ports given ($wanted_ports) differ from those of $module ($header_ports)"
  }
  set header_ports $wanted_ports
}
set ports {}
foreach port $header_ports {
  if {![dict exists $port_bits $port]} {
    fail "port $port has no direction"
  }
  lappend ports {*}[dict get $port_bits $port]
}

proc find {net} {
  global parent
  while {[info exists parent($net)] && $parent($net) ne $net} {
    set net $parent($net)
  }
  return $net
}

foreach pair $aliases {
  lassign $pair first second
  set first [find $first]
  set second [find $second]
  if {$first eq $second} {
    continue
  }
  set first_port [expr {$first in $ports}]
  set second_port [expr {$second in $ports}]
  if {$first_port && $second_port} {
    fail "ports $first and $second are joined: SPICE can't join two ports without a device"
  }
  if {$first_port} {
    set parent($second) $first
  } else {
    set parent($first) $second
  }
}

# SPICE names are case-insensitive and take no brackets or dots.
# Instances and nets are named apart, each without clashes.
set used(net) [dict create]
set used(instance) [dict create]
set spice_name [dict create]

proc reserve {name {space net}} {
  global used
  dict set used($space) [string tolower $name] 1
}

proc legal_name {name {space net}} {
  global used
  regsub -all {[^A-Za-z0-9_]+} $name "_" clean
  set clean [string trim $clean "_"]
  if {$clean eq "" || [string is digit [string index $clean 0]]} {
    set clean "n$clean"
  }
  set candidate $clean
  set suffix 1
  while {[dict exists $used($space) [string tolower $candidate]]} {
    incr suffix
    set candidate "${clean}_$suffix"
  }
  reserve $candidate $space
  return $candidate
}

proc net_name {net} {
  global spice_name
  set net [find $net]
  if {![dict exists $spice_name $net]} {
    dict set spice_name $net [legal_name $net]
  }
  return [dict get $spice_name $net]
}

reserve $supply_high
reserve $supply_low
set subckt_ports {}
foreach port $ports {
  if {[string tolower $port] in [list [string tolower $supply_high] [string tolower $supply_low]]} {
    fail "port $port clashes with a supply name"
  }
  set name [net_name $port]
  if {$name ne $port} {
    fail "port $port is not a legal SPICE name"
  }
  lappend subckt_ports $name
}

set lines {}
foreach entry $instances {
  lassign $entry instance cell pins
  if {![dict exists $kit_pins $cell]} {
    fail "cell $cell of $instance is not in $kit_spice"
  }
  set order [dict get $kit_pins $cell]
  foreach pin [dict keys $pins] {
    if {$pin ni $order} {
      fail "$instance: pin $pin is not a pin of $cell"
    }
  }
  set nodes {}
  foreach pin $order {
    if {$pin eq "VDD"} {
      lappend nodes $supply_high
    } elseif {$pin eq "VSS"} {
      lappend nodes $supply_low
    } elseif {[dict exists $pins $pin]} {
      lappend nodes [net_name [dict get $pins $pin]]
    } elseif {$pin in $output_pins} {
      lappend nodes [legal_name "open_${instance}_$pin"]
    } else {
      fail "$instance: input pin $pin of $cell is not connected"
    }
  }
  lappend lines "X[legal_name $instance instance] [join $nodes] $cell"
}

set handle [open $spice_path w]
puts $handle "* $module: generated by scripts/write_spice.tcl from $netlist_path. Do not edit."
puts $handle "* Cells come from the kit's sg13g2_stdcell.spice, which the deck includes."
puts $handle ""
puts $handle ".subckt $module [join $subckt_ports] $supply_high $supply_low"
foreach line $lines {
  puts $handle $line
}
puts $handle ".ends $module"
close $handle
