[[spec]]
name = "bw"
min = 2.6
max = 3.6
