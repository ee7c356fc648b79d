/* A Liberty file whose second cell is not closed, for block/tests/test_liberty.py */
library (unclosed) {
  cell (closed) {
    area : 1;
  }
  cell (open) {
    area : 2;
    ff (IQ,IQN) {
      next_state : "D";
    }
}
