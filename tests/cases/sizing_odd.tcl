# Sizing with an odd number of words
supply 2.5 ibias
