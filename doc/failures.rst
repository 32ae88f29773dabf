Design failures
===============

Each entry is a design attempt that did not work, with its cause and the fix. Entries are kept when
the fix lands, because three recorded attempts are what let a row be declared out of reach.

