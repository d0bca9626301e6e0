"""retune-domino: a sizing and layout loop for footed domino cells on IHP SG13G2."""
