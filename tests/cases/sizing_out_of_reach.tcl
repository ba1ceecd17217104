# Sizing target just past reach

# The driver's target with these entries replaced, as pairs of key and
# value. IMD3 is held to -60 dBc at -5 dBm per tone, which no candidate of
# the search reaches, and the search takes a few candidates.
# tests/sizing.test writes the target from the committed one.
set changes {
    {rows imd3} {max -60 unit dBc}
    {search collector_current} {7e-3 9e-3 1e-3}
    {search input_nx} {8}
}
