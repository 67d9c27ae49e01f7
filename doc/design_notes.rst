Design notes
============

Each design failure met while building the converter is kept here with its cause and fix.
