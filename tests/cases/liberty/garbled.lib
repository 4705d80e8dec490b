/* hand-written, broken on purpose: a group is never closed */
library (demo_garbled) {
  time_unit : "1ns";
  cell (demo_nand2b) {
    area : 14.5;
    pin (Y) {
      direction : "output";
