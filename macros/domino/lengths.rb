# Lengths are whole nm. The kit's grid is an argument, not a global, so each stage says which grid it snaps to.
def nm(um); (um * 1000.0).round; end

def snap_up(v, grid); ((v + grid - 1) / grid) * grid; end

def snap_dn(v, grid); (v / grid) * grid; end
