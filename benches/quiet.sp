* plumsar quiet: the tolerance test at the setting of every whole-converter deck

.include quiet.spice
.end
