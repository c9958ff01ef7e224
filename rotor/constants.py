# ==============================================================================
# constants.py                   Loop, search and lock constants of Rotor-stack
# ==============================================================================
# The control logic keeps the same values in rtl/rotor_pkg.sv.

F_REF = 125e6
T_REF = 1 / F_REF

# rate code to feedback modulus, TSPC modulus is N / 4
MODULUS = {0: 20, 1: 24, 2: 28, 3: 32}
BANDS   = 16

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

STARTUP_CYCLES  = 192             # preset brings vctrl to vdd/2 from either end
COARSE_PERIODS  = 16              # fb_div4 periods, search steps 1 to 3
COARSE_CYCLES   = 64              # reference cycles a coarse step runs
FINE_PERIODS    = 32              # fb_div4 periods, step 4 and the neighbour
FINE_TARGET     = 128             # reference cycles of 32 periods on target
FINE_CAP_CYCLES = 150             # a fine count stops here
LOCK_TIMEOUT_CYCLES = 500         # 4 us from release to lock
BAND_SETTLE_CYCLES = 2            # after each band change, before a count starts

# End bands: band 0 is the fastest. A kept end band whose fine count lies
# past these is beyond what vctrl reaches from the preset (about 9%).
END_SLOW_COUNT  = 140             # band 0 kept and still this slow
END_FAST_COUNT  = 112             # band 15 kept and still this fast

# ------------------------------------------------------------------------------
# Lock detection
# ------------------------------------------------------------------------------

LOCK_CYCLES     = 64              # consecutive in-window cycles to declare lock
LOCK_COUNT_TOL  = 1               # fine count within this of FINE_TARGET
LOSS_CYCLES     = 4               # consecutive out-of-window cycles to lose lock
LOSS_COUNT_TOL  = 2
WATCHDOG_PERIODS = 4              # fb_div4 periods with no reference count

# ------------------------------------------------------------------------------
# Pump table
# ------------------------------------------------------------------------------
# One code a band, the same at every corner, and the register's reset value.
# Chosen by make pump-table from the plant cases of the three corners and the
# two crossings of passives against transistors, on the drawn ring: the
# highest code that keeps every band the search can keep within 2.2 to 4.6 MHz
# and 57 degrees, because the loop's high-pass on the V-to-I noise sets most
# of the jitter.

PUMP_TABLE = [10, 9, 8, 9, 8, 9, 7, 8, 9, 9, 9, 9, 8, 9, 5, 9]
