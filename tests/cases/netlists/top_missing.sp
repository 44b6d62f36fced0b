* top deck whose include is missing
.include nowhere.spice
.end
