# okaskew datasheet

okaskew delays a 400 to 800 MHz reference (CLK_IN) so that the rising edge returning from an ADC's
clock tree (CLK_FB) lands on the reference edge. After reset and a start write, a two-step TDC
measures the skew once, the controller loads the coarse and fine codes, and a window phase detector
tracks from then on, one fine step a controller cycle. When the feedback lags by more than half a
period, the loop aligns the feedback to the reference's falling edge and inverts CLK_OUT.

Every figure below is from a schematic simulation in ngspice 45 with the sky130A kit's models,
junction areas and estimated wire loads, and names the bench that made it. None is from an
extracted layout yet, and none is from the edge-by-edge model, which is not built yet. A bench
named here is a bench of `signoff/okaskew.toml`: `signoff sim signoff/okaskew.toml BENCH --corner
CORNER` repeats it, and `signoff run` in CI runs every bench at tt, ss_hot and ff_cold.

## Pins

| pin | direction | function |
|---|---|---|
| CLK_IN | in | reference, 400 to 800 MHz, 50 % duty, from a 50 ohm source |
| CLK_FB | in | the tree's leaf, returned to the IP |
| CLK_OUT | out | delayed (and, with INV, inverted) reference into the tree root |
| CCODE[4:0], FCODE[4:0] | out | coarse and fine codes as binary counts |
| INV | out | the output is inverted |
| LOCK, LOL | out | lock, and loss of lock |
| reg_clk, reg_rst_n, reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in / out | register port, reg_clk 10 to 100 MHz |

## Registers

| address | name | contents |
|---|---|---|
| 0 | CTRL | bit 0 start, bit 1 soft reset, bit 2 auto relock (reset 1), bit 3 hold codes, bit 4 manual preset, bit 5 preset INV |
| 1 | STATUS | bit 0 lock, bit 1 lol, bit 2 range_err, bit 3 cal_err, bit 4 ref_lost (reads 0: not built), bit 5 inv; bits 1 to 4 are sticky, write 1 to clear |
| 2 | CCODE | reads the coarse code; a write sets the preset code |
| 3 | FCODE | reads the fine code; a write sets the preset code |
| 4 | LOCK_CYCLES | controller cycles from the first CLK_FB edge to LOCK |
| 5 | CONFIG | {K[4:0], LOCK_N[2:0]}, reset 0x5A (K 11, LOCK_N 2) |
| 6 | ID | 0x4B |
| 7 | STATE | sequencer state |
| 8 | CARRY | M, the fine steps in one coarse step, used by every carry (1 to 16, reset 11) |

The controller waits for a start write after reset. Writing start with CTRL.manual set loads the
preset codes and enters tracking directly, which is how the loop bench starts from preset codes.
Writes on successive reg_clk cycles travel to the controller as one transfer, so a whole preset
(CTRL, CCODE, FCODE, CARRY, CTRL with start) takes one handshake. Status reads trail the controller
by the crossing handshake, about 3 reg_clk plus 3 controller cycles.

A carry happens in tracking when the fine code sits at an end and the detector still asks for
more delay (or less): CT moves by one and FT by M the other way, on the same controller edge.

LOOP_SECTION

## Blocks

BLOCK_SECTION

## Specification rows

ROWS_SECTION

## Maximum time step

Each bench's maximum time step is the largest whose figures move by less than a tenth of their
margin when it is halved. The check was run once at tt for each bench.

STEP_SECTION

## Known limits of this cut

LIMITS_SECTION
