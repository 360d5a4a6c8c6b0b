* The cells of bench zz