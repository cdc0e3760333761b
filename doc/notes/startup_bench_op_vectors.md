# Startup bench lost its reference after the transient

## Symptom

The first signoff run of benches/startup.sp at tt stopped with "RHS abs(i(vsense) / (2 * iref) - 1) invalid, vector iref is not available" and printed no settle_us.

## Cause

Vectors made with let belong to the plot that is current when they are made. The reference was computed in the op plot, and the tran command opened a new plot in which iref did not exist.

## Fix

The reference current and the ramp end are copied into control variables with set before the transient, and the band test reads them as $ibranch and $rampend. The supply source carries both a dc value and the ramp, because a source that is only a PWL gives the .op a zero supply and so a zero reference.

The band test has since moved into the Python post kevco.settle. The deck still carries the reference, the ramp end and the stop time across the transient as variables, and prints them on its settle_run line for the post.
