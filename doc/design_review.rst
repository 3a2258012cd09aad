.. ===========================================================================
.. design_review.rst            review findings and the runs that cover them
.. ===========================================================================

=========================
TELOQ design review table
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan found three more
cases. The table below gives each failing case, its severity, the fix, and the
test or run that covers it with its result. Figures are from the schematic.

REVIEW_TABLE
