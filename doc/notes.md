# Design notes

Each entry is a failure met while building the first-cut circuit, with its cause and the fix.
Figures are from schematic runs at the corner named.

## Logic and d_cosim

- **Outputs lost past 32 bits.** A d_cosim model with one 38-bit output vector never updated its
  outputs and then hung the transient. Icarus's link in ngspice handles a port of up to 32 bits. We
  split the outputs into `th[30:0]` and `ctl[6:0]` (one bracket of 38 nodes on the XSPICE side), and
  keep one input vector.
- **One Icarus model a run.** A second d_cosim instance for the code sequence stopped with "This VVP
  simulation has already run and can not be reused". libvvp runs one simulation per process, so the
  tran testbench compiles its code sequence and the logic into one model (`benches/tran_codes.sv`).
- **Reset at the operating point.** dac_bridge outputs sit at their low level until the first
  digital event, so RSTA and PARK would start low and the operating point would be the running state
  with floating VG. The wrapper returns park and rsta inverted and the logic's output inverters
  restore them, so the low default reads as reset. tran fails unless RSTA is high at t = 0.
- **Order file syntax.** Icarus does not take packed array parameters, so the order file holds the
  floorplan and the switching order as flat vectors with fixed fields.
