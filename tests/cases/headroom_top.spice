* small hierarchy for the headroom tests
.include headroom_block.spice

.subckt loumir VDD VSS IN OUT HS
xblock VDD VSS IN OUT HS block
xwire OUT VSS cparasitic c=10f
.ends loumir
