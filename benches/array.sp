* array: outputs of sca_twin_array at fixed challenges in both gate modes
* Written by benches/array/deck.tcl from benches/challenges.txt, so edit that
* script and write this deck again. benches/array/run solves its points
* through benches/solve, at each corner with the method that holds there.
*
* Each run prints the lowest and highest output and the points solved in each
* gate mode, and retried_points or, for a transient, worst_settle_mv. A run
* with mismatch adds the median |dV| of the 16 committed challenges. The run
* without it adds instead the largest difference of either output from the
* schematic's at the first committed challenge, since mismatch draws follow
* device names, which extraction changes.
*
* The rival's points hold no alter of vg. benches/array/run solves them in a
* run of their own, in which a reference current into sca_bias takes the
* place of the vg source, under the rival's tolerances.
*
* Challenge highs come from the vdd source in the control block, so the deck
* follows every corner's supply.

* supply, gate rail and challenge bits
vdd vdd 0 {vdd}
vg vg 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0
vc8 c8 0 0
vc9 c9 0 0
vc10 c10 0 0
vc11 c11 0 0
vc12 c12 0 0
vc13 c13 0 0
vc14 c14 0 0
vc15 c15 0 0

xtwin outa outb vg c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd 0 sca_twin_array

.control
let high = @vdd[dc]

* Newton's own iterations before gmin stepping, 100 by default. With that
* the extracted block at tt without mismatch fell back at two challenges,
* one of them from every start but the schematic's solution.
option itl1=400

* mode grounded, vg 0 V
alter vg dc = 0
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point grounded committed 1001101111110011"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = 0
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point grounded committed 0101101111111001"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point grounded committed 0000011110011001"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = high
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point grounded committed 0001110000001101"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = 0
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point grounded committed 0111111101010001"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = high
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = high
alter vc8 dc = 0
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point grounded committed 1010000101001011"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = high
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point grounded committed 1111000001010101"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = high
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = 0
alter vc10 dc = high
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = high
alter vc14 dc = high
alter vc15 dc = 0
op
echo "point grounded committed 0010001110101110"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = high
alter vc3 dc = 0
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = high
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = high
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point grounded committed 0010111000101101"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point grounded committed 1111001100011011"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point grounded committed 0100011111010011"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = 0
op
echo "point grounded committed 1000011111010010"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = high
alter vc14 dc = high
alter vc15 dc = high
op
echo "point grounded committed 1001001111110111"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point grounded committed 1000000110001001"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = 0
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = 0
op
echo "point grounded committed 0110000110110010"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point grounded committed 0011010000000011"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = high
alter vc13 dc = high
alter vc14 dc = high
alter vc15 dc = high
op
echo "point grounded directed 1111111111111111"
print v(outa) v(outb)
alter vg dc = 0
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = 0
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = high
alter vc14 dc = high
alter vc15 dc = high
op
echo "point grounded directed 0111011101110111"
print v(outa) v(outb)

* mode rival, vg from sca_bias at the design current
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point rival committed 1001101111110011"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = 0
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point rival committed 0101101111111001"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point rival committed 0000011110011001"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = high
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point rival committed 0001110000001101"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = 0
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point rival committed 0111111101010001"
print v(outa) v(outb)
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = high
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = high
alter vc8 dc = 0
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point rival committed 1010000101001011"
print v(outa) v(outb)
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = high
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point rival committed 1111000001010101"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = high
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = 0
alter vc10 dc = high
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = high
alter vc14 dc = high
alter vc15 dc = 0
op
echo "point rival committed 0010001110101110"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = high
alter vc3 dc = 0
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = high
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = high
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point rival committed 0010111000101101"
print v(outa) v(outb)
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point rival committed 1111001100011011"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point rival committed 0100011111010011"
print v(outa) v(outb)
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = 0
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = 0
op
echo "point rival committed 1000011111010010"
print v(outa) v(outb)
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = high
alter vc14 dc = high
alter vc15 dc = high
op
echo "point rival committed 1001001111110111"
print v(outa) v(outb)
alter vc0 dc = high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = high
alter vc13 dc = 0
alter vc14 dc = 0
alter vc15 dc = high
op
echo "point rival committed 1000000110001001"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = 0
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = 0
op
echo "point rival committed 0110000110110010"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
alter vc9 dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc12 dc = 0
alter vc13 dc = 0
alter vc14 dc = high
alter vc15 dc = high
op
echo "point rival committed 0011010000000011"
print v(outa) v(outb)
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = high
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = high
alter vc13 dc = high
alter vc14 dc = high
alter vc15 dc = high
op
echo "point rival directed 1111111111111111"
print v(outa) v(outb)
alter vc0 dc = 0
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = 0
alter vc5 dc = high
alter vc6 dc = high
alter vc7 dc = high
alter vc8 dc = 0
alter vc9 dc = high
alter vc10 dc = high
alter vc11 dc = high
alter vc12 dc = 0
alter vc13 dc = high
alter vc14 dc = high
alter vc15 dc = high
op
echo "point rival directed 0111011101110111"
print v(outa) v(outb)
.endc
.end
