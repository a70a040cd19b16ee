<!-- ------------------------------------------------------------------
     README.md: committed hand-over views
     ------------------------------------------------------------------ -->
# Views

This folder holds the committed hand-over views (LEF, xschem symbol, Verilog-A model) with the generators that write them. Signoff's [[rebuilt]] holds each one equal to its twin in build/views/. None is built yet; they come with release 0.3, and signoff/pending lists them.
