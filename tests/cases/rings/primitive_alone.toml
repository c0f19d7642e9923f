# pair_small as the top cell, as in its own GDS

include = ["pair_small"]
