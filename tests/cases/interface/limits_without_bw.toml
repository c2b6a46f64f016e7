[[spec]]
name = "fc_trim"
min = 4.9
