# jasclsdelta measurement code
