* The twin arrays' output common mode and capacitance at tt, grounded gates,
* the first committed challenge and no mismatch, on the extracted
* sca_twin_array. Written by benches/offset/array.
* outa 82.358 fF, outb 82.358 fF
.param array_cm=0.1111 array_farads=8.2358e-14
