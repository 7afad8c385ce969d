"""cunbiq: the filter's equations (model) and the measurements its benches make (measure)."""
