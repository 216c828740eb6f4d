current mirror deck that sets no reference current
.param nominal = 1
.end
