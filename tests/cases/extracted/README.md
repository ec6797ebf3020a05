# Inputs of tests/test_extracted_mismatch.py

`mirror.spice` and `segments.spice` were written for the tests, in the form that Magic's
extraction takes. Neither is extraction output. Each file's first line says so.
