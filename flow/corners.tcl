# worst setup and hold slack of each corner, on the routed and extracted design
# The finish report and its metrics give the worst over both corners only.
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set stream [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    set endpoint ""
    foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
      set slack [get_property $path slack]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
        set endpoint [get_full_name [get_property $path endpoint]]
      }
    }
    if { $worst eq "" } {
      close $stream
      error "no $check path at corner $corner"
    }
    puts $stream [format "%s %s %.4f %s" $corner $check $worst $endpoint]
  }
}

close $stream
