# Design failures

- Controller synthesis: negative-edge flops with asynchronous clear had no
  sg13g2 cell, and the outputs showed no driver in Yosys's check. Cause: the
  Liberty cells were not read as blackboxes with pin directions, and no
  legalisation to the kit's one flop type was done. Fix: read_liberty -lib, and
  dfflegalize to $_DFF_PN0_ (inverters on the clock) before dfflibmap.
- Controller PWM flop: releasing its clear on the same RST edge that clocks it
  races the flop's recovery time. Fix: the flop loads "TRIP low and RUN high" on
  RST falling, is cleared by TRIP or RUN low only, and its output is gated by
  RST, so PWM still falls at each RST rise.
