# Bad sizing cases

# Each case is the committed sizing with one text replaced, as
# {name old new}. tests/emit.test writes each case and fails when the old
# text is not found, so a case cannot fall back to the good file.
set changes {
    garbled {"capacitors \{\n" "capacitors \{\n    w \{58e-6\n"}
    missing_key {"    input_nx 8\n" ""}
    nx_past {"    input_nx 8\n" "    input_nx 11\n"}
    zero_count {"    degeneration_count 2\n" "    degeneration_count 0\n"}
    negative {"ibias 100e-6\n" "ibias -100e-6\n"}
    scaled {"ibias 100e-6\n" "ibias 100u\n"}
    fingers {"    pull_down 500e-6\n" "    pull_down 510e-6\n"}
    short_resistor {"    resistor_w 6.86e-6\n" "    resistor_w 4e-6\n"}
    no_section {"mirror \{" "mirrors \{"}
    unknown {"    input_nx 8\n" "    input_nx 8\n    input_nx_typo 8\n"}
}
