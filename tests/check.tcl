# Shared test assertion

set failures 0
set count 0

# Print one verdict line and count failures
proc check {name condition} {
    global failures count
    incr count
    if {[uplevel 1 [list expr $condition]]} {
        puts "  ok   $name"
    } else {
        puts "  FAIL $name"
        incr failures
    }
}
