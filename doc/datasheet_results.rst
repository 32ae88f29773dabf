.. Replaced by tools/make_datasheet_tables.py when make datasheet runs on a whole sign-off run.

No whole sign-off run of this revision has been drawn into the results tables yet, so none are given
here. ``make datasheet`` writes them from the sign-off run folders of ``signoff/turvane.toml`` and both
bank configurations.
