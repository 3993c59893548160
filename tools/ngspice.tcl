# ---------------------------------------------------------------------------
# ngspice.tcl  run a batch deck and check its log
# ---------------------------------------------------------------------------

namespace eval ngspice {}

# Run DECK in FOLDER, where its tables land, with the log beside the deck.
# A non-zero exit or any error line in the log is an error.
proc ngspice::run {deck folder} {
  set log [file rootname $deck].log
  set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck >& $log} message]
  set channel [open $log]
  set text [read $channel]
  close $channel
  if {$status} {
    error "[file tail $deck]: ngspice failed: $message"
  }
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*error|aborted|singular matrix|timestep too small} $line]} {
      error "[file tail $deck]: $line"
    }
  }
}
