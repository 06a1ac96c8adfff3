# A list where the rule table should be a mapping.
- Cnt.b
- 0.18
