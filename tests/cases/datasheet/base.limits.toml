[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "gain40"
figure = "amp.gain40"
min    = 39.2
max    = 40.8
