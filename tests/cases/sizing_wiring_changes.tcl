# Bad sizing cases of the replica's wiring

# Each case is the committed sizing with one text replaced, as
# {name old new}, as in sizing_changes.tcl.
set wiring_changes {
    missing_wiring {"    wiring_extracted 4.813\n" ""}
    text_wiring {"    wiring_extracted 4.813\n" "    wiring_extracted 4.813ohm\n"}
    zero_wiring {"    wiring_extracted 4.813\n" "    wiring_extracted 0\n"}
    wiring_above {"    wiring_extracted 4.813\n" "    wiring_extracted 40\n"}
}
