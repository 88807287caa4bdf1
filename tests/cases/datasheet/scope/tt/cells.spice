* The cells of bench scope
