* Static code pins and tuning voltage for the plain decks: the deck sets pb3..pb0 (band code
* bits), pt2..pt0 (bias code bits) and pvt (tuning voltage). Each source feeds a kit inverter's
* input, so it carries the complement of its pin.
vib3 ib3 0 {vdd*(1-pb3)}
vib2 ib2 0 {vdd*(1-pb2)}
vib1 ib1 0 {vdd*(1-pb1)}
vib0 ib0 0 {vdd*(1-pb0)}
vit2 it2 0 {vdd*(1-pt2)}
vit1 it1 0 {vdd*(1-pt1)}
vit0 it0 0 {vdd*(1-pt0)}
vtun vtsrc 0 {pvt}
