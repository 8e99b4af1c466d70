import dentx  # noqa: F401  sets single-thread BLAS before numpy loads
