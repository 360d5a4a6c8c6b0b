* The cells of bench vt