# ==============================================================================
#  marked.tcl   Generated text between two marker lines
# ==============================================================================

namespace eval marked {}

# The text with everything between the end of the begin marker and the
# start of the end marker replaced by body.
proc marked::replace {text begin end body} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "marked: no \"$begin\" ... \"$end\" markers"
    }
    string cat [string range $text 0 [expr {$first + [string length $begin] - 1}]] \
        $body [string range $text $last end]
}
