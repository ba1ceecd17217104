# Sizing whose core section is cut short

ibias 100e-6
core {
    input_count 2
    input_nx
