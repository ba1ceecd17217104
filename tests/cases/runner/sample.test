# Runner sample tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# two that fail and two that pass
test known {a test that fails} -body {
    expr {1 + 1}
} -result 3

test plain {another test that fails} -body {
    expr {2 + 2}
} -result 5

test fixed {a test that passes} -body {
    expr {1 + 1}
} -result 2

test good {another test that passes} -body {
    expr {2 + 2}
} -result 4

cleanupTests
