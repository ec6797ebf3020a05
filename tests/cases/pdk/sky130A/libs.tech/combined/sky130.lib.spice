* small model library for the kit loader tests, not for simulation
.lib tt
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt
