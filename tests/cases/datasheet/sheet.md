# Datasheet (test)

before
<!-- datasheet_table.py: begin -->
old table
<!-- datasheet_table.py: end -->
after
