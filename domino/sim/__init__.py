"""sim: simulation of drawn cells: Magic and klayout-pex extraction, the ngspice sessions and the figures read
from them, the bench stage, the every-combination truth check and the comparison with the kit's cells."""
