# Top level: a mirrored quarter turn written as 450 degrees

The divider is placed turned and mirrored, so that its long axis runs up the amplifier's right side with inn near its top. The placement primitive gave the reference a rotation of pi (turn/2 + 1), which for three quarter turns is 450 degrees. KLayout reads it with a warning ("Invalid rotation angle"), and another reader may refuse it.

The rotation is now taken modulo a full turn, so the same placement is written as 90 degrees with the x reflection. The placed boxes and labels that the top level reads did not change, and the macro passed drc and lvs afterwards (`signoff run signoff/preamp_macro.toml --only drc,lvs`).
