# a corner table whose key line 7 has a colon for its equals sign

kind = "analog"

[[corner]]
name = "typical"
process: "tt"
vdd = 2.5
temp = 27
