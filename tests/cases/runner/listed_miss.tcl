case known_failure -miss {kept as a listed miss} -- false
case true_passes -- true
