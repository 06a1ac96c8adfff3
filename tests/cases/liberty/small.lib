/* A two-by-two table in the shape that bbs.liberty writes, for the reader's tests. */
library (small) {
  cell (bbs_inv_1) {
    area : 4.8384;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.039, 0.085", \
            "0.052, 0.115" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.038, 0.079", \
            "0.049, 0.103" \
          );
        }
      }
    }
  }
}
