"""check: the physical checks of a drawn cell, each reading only the kit and the GDS (never the generator): the
kit's DRC and LVS decks and their verdicts, the row facts, pin access, the XOR against the kit's cells, and the
planted faults the checks must catch."""
