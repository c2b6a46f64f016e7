[[spec]]
name = "stability_element"
min = 45
