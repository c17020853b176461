* The macro in its surroundings with the next stage on outp and outn
.include macro_pins.spice
xnext outp outn host 0 next_stage
