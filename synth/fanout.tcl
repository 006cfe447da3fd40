# usage: tcl synth/fanout.tcl LIMIT BUFFER [NET ...]
# a primary output counts as one sink and stays on its net

set limit [lindex $argv 0]
set buffer [lindex $argv 1]
set only [lrange $argv 2 end]
set table build/gates/fanout.tsv

# new wires are numbered on from those of an earlier call
proc next_serial {table} {
  set serial 0
  set channel [open $table]
  while {[gets $channel line] >= 0} {
    if {[regexp {\\fanout_([0-9]+)$} [lindex [split $line "\t"] end] -> number]} {
      set serial [expr {max($serial, $number + 1)}]
    }
  }
  close $channel
  return $serial
}

proc sinks_of {table} {
  set sinks [dict create]
  set channel [open $table]
  while {[gets $channel line] >= 0} {
    lassign [split $line "\t"] module cell type port direction signal
    if {$direction eq "in"} {
      dict lappend sinks $signal [list $cell $port]
    } elseif {$direction eq "po"} {
      dict lappend sinks $signal {}
    }
  }
  close $channel
  return $sinks
}

# write_table prints a bit of a vector as "\name [i]", connect wants name[i]
proc expression {signal} {
  if {[regexp {^\\(\S+) \[(\d+)\]$} $signal -> name bit]} {
    return "$name\[$bit\]"
  }
  return [string trimleft $signal "\\"]
}

yosys cd seq
# sinks in groups of at most limit behind one buffer each, repeated on the
# driving net until every level of the tree is within the limit
for {set pass 0} {$pass < 8} {incr pass} {
  yosys write_table $table
  set serial [next_serial $table]
  set split 0
  dict for {signal pins} [sinks_of $table] {
    if {[llength $pins] <= $limit} continue
    if {[llength $only] && [lsearch -exact $only [expression $signal]] < 0} continue
    if {[regexp {^[0-9]+'} $signal]} continue

    set movable [lsearch -all -inline -not -exact $pins {}]
    set groups [expr {([llength $movable] + $limit - 1) / $limit}]
    set size [expr {([llength $movable] + $groups - 1) / $groups}]
    for {set first 0} {$first < [llength $movable]} {incr first $size} {
      set wire "fanout_$serial"
      incr serial
      yosys add -wire $wire 1
      foreach pin [lrange $movable $first [expr {$first + $size - 1}]] {
        yosys connect -port [lindex $pin 0] [lindex $pin 1] $wire
      }
      yosys connect -set $wire [expression $signal]
    }
    set split 1
  }
  if {!$split} break
  yosys insbuf -buf $buffer A X
}

# every net concerned within the limit, or the build stops
yosys write_table $table
dict for {signal pins} [sinks_of $table] {
  if {[llength $only] && [lsearch -exact $only [expression $signal]] < 0} continue
  if {[llength $pins] > $limit && ![regexp {^[0-9]+'} $signal]} {
    error "fanout [llength $pins] on $signal exceeds $limit"
  }
}
yosys cd
