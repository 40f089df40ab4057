missing: an include that is not there
.include nowhere.spice
.end
